# make layout runs this in Magic and writes build/layout/simq_delay_line.gds

# device sizes: name kind w l nf drain gate source, w the total width
# the drain takes the inner diffusion strips; a vdd or vss terminal goes to its rail
# the pmos and nmos tables pair by position into columns, from the stage's centre line out
set stage_pmos {
    platch   p 1.68  0.5  1  x     y      vdd
    pin      p 18    0.15 6  x     in     up
    psharp   p 10.5  0.15 4  sharp x      vdd
    ppre     p 10.5  0.15 4  mid   sharp  vdd
    pfinal   p 42    0.15 12 out   mid    vdd
}
set stage_nmos {
    nlatch   n 0.67  0.5  1  x     y      vss
    nin      n 4     0.15 2  x     in     down
    nsharp   n 4.5   0.15 2  sharp x      vss
    npre     n 4.5   0.15 2  mid   sharp  vss
    nfinal   n 18    0.15 8  out   mid    vss
}
set stage_pullup {
    pstarve  p 46    0.3  12 up    vpc    vdd
    switch0b p 1.25  0.15 1  up0   band0b vdd
    switch1b p 2.5   0.15 1  up1   band1b vdd
    switch2b p 5     0.15 2  up2   band2b vdd
}
set stage_pulldown {
    nstarve  n 32    0.3  12 down  vctrl  source
    nfloor   n 1.12  0.5  1  vss   vdd    down
    rdegen   r 0.69  0.52 1  vss   -      source
    switch0  n 0.5   0.15 1  low0  band0  vss
    switch1  n 1     0.15 1  low1  band1  vss
    switch2  n 2     0.15 1  low2  band2  vss
}
# bank: name w top bottom, from the centre line out
set stage_upper_caps {
    c0b   2   x    up0
    c1b   2.8 x    up1
    c2c   2.8 x    up2
    c2d   2.8 x    up2
}
set stage_down_cap {
    cdown 4.2 down vdd
}
set stage_lower_caps {
    c0a   2   x    low0
    c1a   2.8 x    low1
    c2a   2.8 x    low2
    c2b   2.8 x    low2
}
set bias_pmos {
    pdiode   p 19.2  0.3  6  vpc    vpc   vdd
    pband0   p 1     0.15 1  band0b band0 vdd
    pband1   p 1     0.15 1  band1b band1 vdd
    pband2   p 1     0.15 1  band2b band2 vdd
}
set bias_nmos {
    nswitchr n 2     0.15 1  vpc    vdd   nbias
    nband0   n 0.42  0.15 1  band0b band0 vss
    nband1   n 0.42  0.15 1  band1b band1 vss
    nband2   n 0.42  0.15 1  band2b band2 vss
}
set bias_pulldown {
    nreplica n 19.04 0.3  6  nbias  vctrl sreplica
    nfloorr  n 0.67  0.6  1  vss    vdd   nbias
    rrep1    r 0.69  0.52 1  mreplica - sreplica
    rrep2    r 0.69  0.52 1  vss    -     mreplica
}

set space 1.2
set pitch 0.6

proc grid {v} { return [expr {round($v * 200) / 200.0}] }

# local coordinates: u runs out from a centre line in the direction dir
set centre 0
set dir 1
proc X {u} { return [expr {$::centre + $::dir * $u}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc lrect {layer u1 y1 u2 y2} { rect $layer [X $u1] $y1 [X $u2] $y2 }

proc width {layer} { return [dict get {metal1 0.23 metal2 0.34 metal3 0.3 metal4 0.4} $layer] }
proc hwire {layer u1 u2 y} {
    set half [expr {[width $layer] / 2}]
    lrect $layer [expr {min($u1, $u2) - $half}] [expr {$y - $half}] [expr {max($u1, $u2) + $half}] [expr {$y + $half}]
}
proc vwire {layer u y1 y2} {
    set half [expr {[width $layer] / 2}]
    lrect $layer [expr {$u - $half}] [expr {min($y1, $y2) - $half}] [expr {$u + $half}] [expr {max($y1, $y2) + $half}]
}

# via stacks from the lower metal to the upper
proc stack {u y from to} {
    set x [X $u]
    set sizes {1 0.26 2 0.28 3 0.32}
    set grow {1 {0.05 0 0.05 0.05} 2 {0.05 0.05 0.05 0.025} 3 {0.05 0 0.005 0.005}}
    # metal3 and metal4 pads large enough for the minimum area
    foreach layer {metal3 metal4} k {3 4} {
        if {$k >= $from && $k <= $to} {
            rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
    for {set k $from} {$k < $to} {incr k} {
        set size [dict get $sizes $k]
        set half [expr {$size / 2}]
        lassign [dict get $grow $k] lx ly ux uy
        set upper [expr {$k + 1}]
        rect via$k [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect metal$k [expr {$x - $half - $lx}] [expr {$y - $half - $ly}] \
            [expr {$x + $half + $lx}] [expr {$y + $half + $ly}]
        rect metal$upper [expr {$x - $half - $ux}] [expr {$y - $half - $uy}] \
            [expr {$x + $half + $ux}] [expr {$y + $half + $uy}]
    }
}

set cells [dict create]
proc make {kind args} {
    global cells
    set key [list $kind {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell $kind {*}$args]
    }
    return [dict get $cells $key]
}

proc bbox {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

proc place {cell u y {orient 0}} {
    if {$::dir < 0} {
        set orient [dict get {0 h 90 90 270 270} $orient]
    }
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid [X $u]]um [grid $y]um
}

# finger width on the 0.01 um grid, so that the diffusion edges stay on grid
proc finger {w nf} { return [expr {round(100.0 * $w / $nf) / 100.0}] }

# rows: guard ring sides with metal1 for the rails
proc cell {type w l nf rows} {
    set viab [expr {"bottom" in $rows ? 100 : 0}]
    set viat [expr {"top" in $rows ? 100 : 0}]
    if {$type eq "r"} {
        set width [dict get {0.35 0p35 0.69 0p69 1.41 1p41} $w]
        return [make sky130::sky130_fd_pr__res_high_po_$width l $l guard 1 viagb $viab viagt $viat]
    }
    set kit [dict get {n sky130::sky130_fd_pr__nfet_01v8 p sky130::sky130_fd_pr__pfet_01v8} $type]
    return [make $kit w [finger $w $nf] l $l nf $nf guard 1 topc 1 botc 1 viagb $viab viagt $viat]
}

proc extent {type w l nf rows} {
    lassign [bbox [cell $type $w $l $nf $rows]] x1 y1 x2 y2
    return [list $x2 $y2]
}

# via1 on a diffusion strip, its metal1 stretched along the strip
proc strip_via {u y} {
    lrect via1 [expr {$u - 0.13}] [expr {$y - 0.13}] [expr {$u + 0.13}] [expr {$y + 0.13}]
    lrect metal1 [expr {$u - 0.13}] [expr {$y - 0.19}] [expr {$u + 0.13}] [expr {$y + 0.19}]
}

# one device centred at (u, y); the inner bar faces side (+1 up, -1 down)
# returns its terminals: gate side strap, bar ends and sizes
proc device {type w l nf u y rows side nets} {
    lassign $nets drain gate source
    set cell [cell $type $w $l $nf $rows]
    lassign [extent $type $w $l $nf $rows] bx by
    place $cell $u $y
    set info [dict create u $u y $y bx $bx by $by type $type]
    dict set info right [expr {$u + $bx + 0.45}]
    dict set info left [expr {$u - $bx - 0.45}]
    if {$type eq "r"} {
        # terminals on the resistor's metal1 ends, the upper one at side
        dict set info inner [expr {$y + $side * 1.25}]
        dict set info outer [expr {$y - $side * 1.25}]
        foreach end {inner outer} net [list $drain $source] {
            if {$net eq "vss"} {
                set tip [expr {$y + ([dict get $info $end] > $y ? 2.31 : -2.31)}]
                set row [expr {$y + ([dict get $info $end] > $y ? $by : -$by)}]
                vwire metal1 $u $tip $row
            }
        }
        return $info
    }

    set wf [finger $w $nf]
    set hw [expr {$wf / 2}]
    set step [expr {max($l, $nf > 1 ? 0.19 : $l) + 0.29}]
    set pad [expr {$type eq "n" ? 0.275 : 0.32}]
    set padhalf [expr {max(0.145, ($l - 0.04) / 2)}]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set first [expr {$u - $nf * $step / 2}]
    set gate [expr {$first - 0.4}]
    dict set info gate $gate
    dict set info first $first
    dict set info step $step

    # gate strap: the pad row away from the rail, and with interleaved contacts both rows and a side
    set top [expr {$y + $hw + $pad}]
    set bottom [expr {$y - $hw - $pad}]
    set away [expr {"top" in $rows ? 0 : 1}]
    foreach row [list $top $bottom] odd {1 0} {
        if {!$interleaved && $odd != $away} {
            # the unused contacts widen to the metal1 minimum area
            set wide [expr {max($padhalf, 0.185)}]
            for {set k 0} {$k < $nf} {incr k} {
                set c [expr {$first + ($k + 0.5) * $step}]
                lrect metal1 [expr {$c - $wide}] [expr {$row - 0.115}] [expr {$c + $wide}] [expr {$row + 0.115}]
            }
            continue
        }
        set end $gate
        for {set k 0} {$k < $nf} {incr k} {
            if {$interleaved && $k % 2 != $odd} continue
            set end [expr {$first + ($k + 0.5) * $step + $padhalf}]
        }
        lrect metal1 [expr {$gate - 0.115}] [expr {$row - 0.115}] $end [expr {$row + 0.115}]
        dict set info end$odd [expr {$end - 0.13}]
    }
    if {$interleaved} {
        vwire metal1 $gate $bottom $top
    }
    dict set info top $top
    dict set info bottom $bottom

    # drain and source strips on metal2 bars
    if {$hw >= 0.45} {
        set yin [expr {$y + $side * ($hw - 0.2)}]
        set yout [expr {$y - $side * ($hw - 0.2)}]
    } else {
        set yin $y
        set yout $y
    }
    dict set info inner $yin
    dict set info outer $yout
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} { lappend columns [expr {$first + $j * $step}] }
    set inners {}
    set outers {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2} {lappend inners [lindex $columns $j]} else {lappend outers [lindex $columns $j]}
    }
    foreach c $inners {
        strip_via $c $yin
    }
    foreach c $outers {
        strip_via $c $yout
    }
    dict set info inners $inners
    dict set info outers $outers
    if {$nf > 1 || $hw >= 0.45} {
        bar [lindex $inners 0] [lindex $inners end] $yin
        bar [lindex $outers 0] [lindex $outers end] $yout
    }

    # rail terminals drop to the guard row on their side
    foreach net [list $drain $source] strips [list $inners $outers] ybar [list $yin $yout] {
        if {$net ni {vss vdd}} continue
        set row [expr {$ybar < $y || ($ybar == $y && "bottom" in $rows && "top" ni $rows) ? $y - $by : $y + $by}]
        foreach c $strips {
            # on a single small finger the tie leans away from the other strip
            if {$nf == 1 && $hw < 0.45} {
                set lean [expr {$c < $u ? -1 : 1}]
                lrect metal2 [expr {$c - 0.13 - ($lean < 0 ? 0.085 : 0)}] [expr {min($ybar, $row) - 0.17}] \
                    [expr {$c + 0.13 + ($lean > 0 ? 0.085 : 0)}] [expr {max($ybar, $row) + 0.17}]
            } else {
                vwire metal2 $c $ybar $row
            }
            lrect via1 [expr {$c - 0.13}] [expr {$row - 0.13}] [expr {$c + 0.13}] [expr {$row + 0.13}]
            lrect metal1 [expr {$c - 0.19}] [expr {$row - 0.13}] [expr {$c + 0.19}] [expr {$row + 0.13}]
        }
    }
    return $info
}

# inner bar out to the right of the device, outer bar to the left or right
proc bar {from to y} {
    if {$to >= $from} {
        lrect metal2 [expr {$from - 0.13}] [expr {$y - 0.17}] [expr {$to + 0.17}] [expr {$y + 0.17}]
    } else {
        lrect metal2 [expr {$from + 0.13}] [expr {$y - 0.17}] [expr {$to - 0.17}] [expr {$y + 0.17}]
    }
}
proc inner_out {info {to ""}} {
    if {$to eq ""} {set to [dict get $info right]}
    bar [lindex [dict get $info inners] end] $to [dict get $info inner]
    return $to
}
proc outer_out {info to} {
    set strips [dict get $info outers]
    set from [expr {$to > [dict get $info u] ? [lindex $strips end] : [lindex $strips 0]}]
    bar $from $to [dict get $info outer]
    return $to
}

# a row of devices from u out, aligned on a rail at y (face +1 above it, -1 below)
proc row {devices u rail face side rows {flipped {}}} {
    set placed [dict create]
    foreach {name type w l nf d g s} $devices {
        set turn [expr {$name in $flipped ? -$side : $side}]
        lassign [extent $type $w $l $nf $rows] bx by
        set uc [expr {$u + $bx}]
        set yc [expr {$rail + $face * $by}]
        dict set placed $name [device $type $w $l $nf $uc $yc $rows $turn [list $d $g $s]]
        set u [expr {$uc + $bx + $::space}]
    }
    return $placed
}

# columns: pmos above nmos, each pair centred on one line
proc columns {pmos nmos u vdd} {
    set placed [dict create]
    foreach {pn pt pw pl pnf pd pg ps} $pmos {nn nt nw nl nnf nd ng ns} $nmos {
        lassign [extent $pt $pw $pl $pnf top] pbx pby
        lassign [extent $nt $nw $nl $nnf bottom] nbx nby
        set half [expr {max($pbx, $nbx)}]
        set uc [expr {$u + $half}]
        dict set placed $pn [device $pt $pw $pl $pnf $uc [expr {$vdd - $pby}] top -1 [list $pd $pg $ps]]
        dict set placed $nn [device $nt $nw $nl $nnf $uc $nby bottom 1 [list $nd $ng $ns]]
        dict set placed $pn right [expr {$uc + $half + 0.45}]
        dict set placed $nn right [expr {$uc + $half + 0.45}]
        set u [expr {$uc + $half + $::space}]
    }
    return $placed
}

proc tallest {devices rows} {
    set top 0
    foreach {name type w l nf d g s} $devices {
        lassign [extent $type $w $l $nf $rows] bx by
        set top [expr {max($top, 2 * $by)}]
    }
    return $top
}

# layout
load simq_delay_line -force
select top cell
snap internal

# rows from the vss rail at y = 0 up: nmos, the zone, pmos, the vdd rail, the upper bank, the pull-ups;
# below the rail the lower bank, then the pull-downs
set lower_depth [expr {max([tallest $stage_pulldown top], [tallest $bias_pulldown top])}]
set nmos_top [expr {max([tallest $stage_nmos bottom], [tallest $bias_nmos bottom])}]
set pmos_height [expr {max([tallest $stage_pmos top], [tallest $bias_pmos top])}]
set upper_height [tallest $stage_pullup top]
set level(a) [expr {$nmos_top + 0.45}]
set level(b) [expr {$level(a) + $pitch}]
set level(c) [expr {$level(b) + $pitch}]
set vdd_y [expr {$level(c) + 0.6 + $pmos_height}]

# each bank stands in a band between the rails of its two rows, with metal1 and metal2 only
# under the caps; the bottom-plate routes run beside the pull row
set widest 0
foreach {name w top bottom} [concat $stage_upper_caps $stage_lower_caps] {
    set widest [expr {max($widest, $w)}]
}
set band [expr {0.6 + $widest + 1.66 + 0.5 + 2 * $pitch + 0.7}]
set upper_caps [expr {$vdd_y + 0.6}]
set lower_caps -0.6
set vdd2_y [expr {$vdd_y + $band}]
set vss2_y [expr {-$band}]
foreach k {0 1 2} {
    set track(up,bank$k) [expr {$vdd2_y - 0.7 - $k * $pitch}]
    set track(down,bank$k) [expr {$vss2_y + 0.7 + $k * $pitch}]
}
set upper_top [expr {$vdd2_y + $upper_height}]
set lower_bottom [expr {$vss2_y - $lower_depth}]

# global tracks beyond the pull rows, the pull-down cap below them
set y [expr {$upper_top + 0.6}]
foreach net {vpc band0b band1b band2b} {
    set track(up,$net) $y
    set y [expr {$y + $pitch}]
}
set y [expr {$lower_bottom - 0.6}]
foreach net {vctrl band0 band1 band2 vddlow} {
    set track(down,$net) $y
    set y [expr {$y - $pitch}]
}
set down_cap [expr {$y - 1.5}]
set route(p) [expr {$vdd_y - $pmos_height / 2}]
set route(n) [expr {max($nmos_top / 2, 2.5)}]

# one bank row of caps from u out; returns each cap's centre
proc caps {list u near face} {
    set centres [dict create]
    foreach {name w t b} $list {
        set cell [make sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
        set plate [expr {$w / 2 + 0.2}]
        set uc [expr {$u + $plate}]
        # the near edge of the cap is at near; the bottom plate's own contact faces away
        if {$face > 0} {
            set yc [expr {$near + 0.73 + $w / 2}]
            place $cell $uc $yc 270
            set patch [expr {$yc - 0.73 - $w / 2 + 0.2}]
        } else {
            set yc [expr {$near - $w / 2 - 0.73}]
            place $cell $uc $yc 90
            set patch [expr {$yc + 0.73 + $w / 2 - 0.2}]
        }
        dict set centres $name [list $uc $yc $patch $w]
        set u [expr {$uc + $plate + 1.4}]
    }
    return $centres
}

# metal3 verticals of the current half, each kept 0.85 um from the others where they overlap
set busy {}
proc meets {u from to} {
    set low [expr {min($from, $to) - 0.5}]
    set high [expr {max($from, $to) + 0.5}]
    foreach item $::busy {
        lassign $item other bottom top
        if {abs($other - $u) < 0.85 && $top > $low && $bottom < $high} {return 1}
    }
    return 0
}
proc occupy {u from to} {
    if {[meets $u $from $to]} {error "metal3 vertical at $u meets another"}
    lappend ::busy [list $u [expr {min($from, $to)}] [expr {max($from, $to)}]]
}
proc clear {u low high from to} {
    for {set k 0} {$k < 200} {incr k} {
        foreach sign {1 -1} {
            set candidate [expr {$u + $sign * $k * 0.05}]
            if {$candidate < $low || $candidate > $high} continue
            if {![meets $candidate $from $to]} {return $candidate}
        }
    }
    error "no room for a metal3 vertical near $u"
}
# a metal3 riser from a point on metal2 to a metal2 track
proc riser {u from to} {
    occupy $u $from $to
    stack $u $from 2 3
    vwire metal3 $u $from $to
    stack $u $to 2 3
}

# one stage half; dir and centre set the side
proc half {stage} {
    global level vdd_y track route
    set ::busy {}
    set p [columns $::stage_pmos $::stage_nmos 0.6 $vdd_y]
    set up [row $::stage_pullup 0.6 $::upper_top -1 -1 {top}]
    set down [row $::stage_pulldown 0.6 $::vss2_y -1 1 {top} {switch0 switch1 switch2}]
    set nets [dict create]

    # zone: drains joined on metal2, gates on metal1
    foreach pair {{platch nlatch} {pin nin} {psharp nsharp} {ppre npre} {pfinal nfinal}} {
        lassign $pair pn nn
        set pd [dict get $p $pn]
        set nd [dict get $p $nn]
        set join [dict get $pd right]
        inner_out $pd $join
        inner_out $nd $join
        vwire metal2 $join [dict get $nd inner] [dict get $pd inner]
        dict set nets $nn join $join
        vwire metal1 [dict get $nd gate] [dict get $nd top] $level(c)
        vwire metal1 [dict get $pd gate] [dict get $pd bottom] $level(c)
        hwire metal1 [dict get $nd gate] [dict get $pd gate] $level(c)
        dict set nets $nn gate [dict get $nd gate]
    }
    # the two halves' node bars cross the centre line at different levels
    set latch [dict get $nets nlatch gate]
    set sharp [dict get $nets nsharp gate]
    set own [expr {$::dir > 0 ? $level(a) : $level(b)}]
    hwire metal2 [expr {-$latch}] $sharp $own
    stack [expr {-$latch}] $own 1 2
    stack $sharp $own 1 2
    set turn [dict get $nets nin join]
    # node x leaves the zone to both banks from over the input pair
    set low [expr {[dict get $nets nlatch join] + 0.6}]
    set top [expr {$::upper_caps - 2.0}]
    set bottom [expr {$::lower_caps + 2.0}]
    set rise [clear [expr {$turn - 0.9}] $low [expr {$turn - 0.9}] $bottom $top]
    occupy $rise $bottom $top
    hwire metal2 [dict get $nets nsharp join] [dict get $nets npre gate] $level(a)
    stack [dict get $nets npre gate] $level(a) 1 2
    hwire metal2 [dict get $nets npre join] [dict get $nets nfinal gate] $level(a)
    stack [dict get $nets nfinal gate] $level(a) 1 2

    # pull-up and pull-down joined to the input pair's outer strips on metal2 under the banks
    # the joins stand at the input pair's drain join, since a wide pull device reaches under the next column
    set starve [dict get $up pstarve]
    inner_out $starve
    outer_out [dict get $p pin] $turn
    vwire metal2 $turn [dict get $p pin outer] [dict get $starve inner]
    set starve [dict get $down nstarve]
    inner_out $starve
    outer_out [dict get $p nin] $turn
    vwire metal2 $turn [dict get $p nin outer] [dict get $starve inner]

    # floor current and degeneration resistor beside the pull-down
    set floor [dict get $down nfloor]
    set joint [dict get $starve right]
    outer_out $floor $joint
    vwire metal2 $joint [dict get $floor outer] [dict get $starve inner]
    set resistor [dict get $down rdegen]
    outer_out $starve [dict get $resistor u]
    stack [dict get $resistor u] [dict get $starve outer] 1 2

    # gates of the pull rows on metal3 to their tracks
    foreach {name net} {pstarve vpc switch0b band0b switch1b band1b switch2b band2b} {
        set d [dict get $up $name]
        riser_gate $d [dict get $d bottom] $track(up,$net)
    }
    foreach {name net} {nstarve vctrl nfloor vddlow switch0 band0 switch1 band1 switch2 band2} {
        set d [dict get $down $name]
        riser_gate $d [dict get $d bottom] $track(down,$net)
    }

    # caps beyond the pull-up and pull-down joins, and their switches
    set start [expr {$turn + 0.6}]
    set ucaps [caps $::stage_upper_caps $start $::upper_caps 1]
    set lcaps [caps $::stage_lower_caps $start $::lower_caps -1]
    set dcap [caps $::stage_down_cap 0.6 $::down_cap -1]
    foreach bit {0 1 2} names [list {c0b} {c1b} {c2c c2d}] {
        bank [dict get $up switch${bit}b] $track(up,bank$bit) $ucaps $names $::upper_caps
    }
    foreach bit {0 1 2} names [list {c0a} {c1a} {c2a c2b}] {
        bank [dict get $down switch$bit] $track(down,bank$bit) $lcaps $names $::lower_caps
    }

    # node x to both banks on metal3, then metal4 along the caps
    foreach side {up down} list {{c0b c1b c2c c2d} {c0a c1a c2a c2b}} edge [list $::upper_caps $::lower_caps] \
        caps [list $ucaps $lcaps] {
        set sign [expr {$side eq "up" ? 1 : -1}]
        set bar [expr {$edge - $sign * 0.55}]
        set stop [expr {$edge - $sign * 2.0}]
        stack $rise $own 2 3
        vwire metal3 $rise $own $stop
        stack $rise $stop 3 4
        lrect metal4 [expr {$rise - 0.25}] $stop [expr {$rise + 0.25}] $bar
        set us {}
        foreach name $list {
            lassign [dict get $caps $name] uc yc patch w
            vwire metal4 $uc $bar $patch
            lappend us $uc
        }
        lappend us $rise
        hwire metal4 [tcl::mathfunc::min {*}$us] [tcl::mathfunc::max {*}$us] $bar
    }

    # pull-down cap on down, its bottom plate on vdd
    lassign [dict get $dcap cdown] uc yc patch w
    set starve [dict get $down nstarve]
    occupy $uc [dict get $starve inner] [expr {[dict get $starve inner] - 0.3}]
    stack $uc [dict get $starve inner] 2 4
    vwire metal4 $uc [dict get $starve inner] $patch
    set tab [clear [expr {$uc + $w / 2 - 0.3}] [expr {$uc - $w / 2}] [expr {$uc + $w / 2}] $track(down,vddlow) $yc]
    occupy $tab $track(down,vddlow) $yc
    vwire metal3 $tab $track(down,vddlow) [expr {$yc + 0.5}]
    stack $tab $track(down,vddlow) 2 3

    # input and output on metal4
    set gate [dict get $nets nin gate]
    stack $gate $level(c) 1 4
    set final [dict get $nets nfinal join]
    stack $final $level(b) 2 4
    return [list $gate $final]
}

# a gate strap up or down to a metal2 track through metal3
proc riser_gate {info from to} {
    set gate [dict get $info gate]
    set out [expr {$from > [dict get $info y] ? 1 : -1}]
    set end [dict get $info end[expr {$out > 0 ? 1 : 0}]]
    set u [clear $gate $gate [expr {max($gate, $end)}] $from $to]
    occupy $u $from $to
    # the stack stands just past the strap, clear of a small finger's strips
    set from [expr {$from + $out * 0.15}]
    vwire metal1 $u [expr {$from - $out * 0.3}] $from
    stack $u $from 1 3
    vwire metal3 $u $from $to
    stack $u $to 2 3
}

# switch drain to its track, along it to the caps, down onto the bottom plates
proc bank {switch track caps names edge} {
    set end [dict get $switch right]
    inner_out $switch $end
    vwire metal2 $end [dict get $switch inner] $track
    set us [list $end]
    foreach name $names {
        lassign [dict get $caps $name] uc yc patch w
        set drop [clear $uc [expr {$uc - $w / 2}] [expr {$uc + $w / 2}] $track $yc]
        occupy $drop $track $yc
        stack $drop $track 2 3
        lrect metal3 [expr {$drop - 0.25}] $track [expr {$drop + 0.25}] $yc
        lappend us $drop
    }
    hwire metal2 [tcl::mathfunc::min {*}$us] [tcl::mathfunc::max {*}$us] $track
}

# bias columns, rails and the vpc cap at the left end
set dir 1
set centre 0
set vpc_cap [make sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set cap_y [expr {($upper_top + $lower_bottom) / 2}]
place $vpc_cap 16.73 $cap_y 180
set bias_left 36.0
set centre $bias_left
set p [columns $bias_pmos $bias_nmos 0 $vdd_y]
set down [row $bias_pulldown 0 $vss2_y -1 1 {top}]

foreach {pn nn bit} {pband0 nband0 0 pband1 nband1 1 pband2 nband2 2} {
    set pd [dict get $p $pn]
    set nd [dict get $p $nn]
    set join [dict get $pd right]
    inner_out $pd $join
    inner_out $nd $join
    vwire metal2 $join [dict get $nd inner] [dict get $pd inner]
    vwire metal1 [dict get $nd gate] [dict get $nd top] $level(c)
    vwire metal1 [dict get $pd gate] [dict get $pd bottom] $level(c)
    hwire metal1 [dict get $nd gate] [dict get $pd gate] $level(c)
    occupy [dict get $nd gate] $level(a) $track(down,band$bit)
    stack [dict get $nd gate] $level(a) 1 3
    vwire metal3 [dict get $nd gate] $level(a) $track(down,band$bit)
    stack [dict get $nd gate] $track(down,band$bit) 2 3
    riser $join $level(b) $track(up,band${bit}b)
}

# diode and replica switch: drains on vpc, the diode's gate to its drain
set pd [dict get $p pdiode]
set nd [dict get $p nswitchr]
set join [dict get $pd right]
inner_out $pd $join
inner_out $nd $join
vwire metal2 $join [dict get $nd inner] [dict get $pd inner]
vwire metal1 [dict get $pd gate] [dict get $pd bottom] $level(c)
hwire metal2 [dict get $pd gate] $join $level(c)
stack [dict get $pd gate] $level(c) 1 2
riser $join $level(b) $track(up,vpc)
vwire metal1 [dict get $nd gate] [dict get $nd top] $level(a)
stack [dict get $nd gate] $level(a) 1 3
set replica [dict get $down nreplica]
set nbias [dict get $nd right]
outer_out $nd $nbias
inner_out $replica $nbias
riser $nbias [dict get $nd outer] [dict get $replica inner]

# replica floor, its resistors in series
set floor [dict get $down nfloorr]
set joint [dict get $replica right]
outer_out $floor $joint
vwire metal2 $joint [dict get $floor outer] [dict get $replica inner]
set first [dict get $down rrep1]
set second [dict get $down rrep2]
outer_out $replica [dict get $first u]
stack [dict get $first u] [dict get $replica outer] 1 2
stack [dict get $first u] [dict get $first inner] 1 2
stack [dict get $second u] [dict get $second outer] 1 2
set mid [expr {([dict get $first u] + [dict get $second u]) / 2}]
hwire metal2 [dict get $first u] $mid [dict get $first inner]
vwire metal2 $mid [dict get $first inner] [dict get $second outer]
hwire metal2 $mid [dict get $second u] [dict get $second outer]
foreach {name net} {nreplica vctrl nfloorr vddlow} {
    set d [dict get $down $name]
    riser_gate $d [dict get $d bottom] $track(down,$net)
}
# the replica switch's gate comes up from vddlow on its own metal3
occupy [dict get $nd gate] $level(a) $track(down,vddlow)
vwire metal3 [dict get $nd gate] $level(a) $track(down,vddlow)
stack [dict get $nd gate] $track(down,vddlow) 2 3
set bias_end [expr {$bias_left + [dict get $p nband2 right] + 2.0}]

# stages: half a of stage 1 right of its centre line and half a of stage 2 left of its own, so q stays short
proc span {} {
    set u 0.6
    foreach {pn pt pw pl pnf pd pg ps} $::stage_pmos {nn nt nw nl nnf nd ng ns} $::stage_nmos {
        lassign [extent $pt $pw $pl $pnf top] pbx pby
        lassign [extent $nt $nw $nl $nnf bottom] nbx nby
        set u [expr {$u + 2 * max($pbx, $nbx) + $::space}]
    }
    set v 0.6
    foreach {name type w l nf d g s} $::stage_pullup {
        lassign [extent $type $w $l $nf bottom] bx by
        set v [expr {$v + 2 * $bx + $::space}]
    }
    set t 0.6
    foreach {name type w l nf d g s} $::stage_pulldown {
        lassign [extent $type $w $l $nf top] bx by
        set t [expr {$t + 2 * $bx + $::space}]
    }
    # the banks start beyond the pull-up join
    set c 8.0
    foreach {name w top bottom} $::stage_upper_caps {
        set c [expr {$c + $w + 0.4 + 1.4}]
    }
    return [expr {max($u, $v, $t, $c) + 0.4}]
}
set half_span [span]
set s1 [expr {$bias_end + $half_span}]
set s2 [expr {$s1 + 2 * $half_span + 1.0}]
set right [expr {$s2 + $half_span}]

set ports [dict create]
foreach {stage centre_x} [list s1 $s1 s2 $s2] {
    set centre $centre_x
    foreach half {a b} side {1 -1} {
        set dir [expr {$stage eq "s1" ? $side : -$side}]
        lassign [half $stage] gate final
        dict set ports $stage$half in [X $gate]
        dict set ports $stage$half out [X $final]
    }
}
set dir 1
set centre 0

# q over the pmos row and qb over the nmos row, each from stage 1's output to stage 2's input
foreach net {q qb} half {a b} tier {p n} {
    set from [dict get $ports s1$half out]
    set to [dict get $ports s2$half in]
    vwire metal4 $from $level(b) $route($tier)
    vwire metal4 $to $level(c) $route($tier)
    hwire metal4 $from $to $route($tier)
}

# rails, well and tracks
set left [expr {$bias_left - 1.0}]
rect metal1 $left -0.2 $right 0.2
rect metal1 $left [expr {$vss2_y - 0.2}] $right [expr {$vss2_y + 0.2}]
rect metal1 -1.0 [expr {$vdd_y - 0.2}] $right [expr {$vdd_y + 0.2}]
rect metal1 $left [expr {$upper_top - 0.2}] $right [expr {$upper_top + 0.2}]
# rails of each pair joined across the banks at the ends and on each stage's centre line
foreach x [list $left $s1 $s2 [expr {$right - 0.2}]] {
    rect metal1 $x $vss2_y [expr {$x + 0.4}] 0
    rect metal1 $x $vdd_y [expr {$x + 0.4}] $upper_top
}
rect nwell $left [expr {$vdd_y - $pmos_height - 0.3}] $right [expr {$upper_top + 0.3}]
foreach key [array names track] {
    set y $track($key)
    if {[string match *bank* $key]} continue
    rect metal2 [expr {$bias_left - 1.7}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

# vpc cap: top plate up to its track, bottom plate to the vdd rail
set cap_top [expr {$cap_y + 15.73}]
set joint [expr {$bias_left - 1.5}]
rect metal4 30.0 [expr {$cap_y + 10}] 30.4 [expr {$track(up,vpc) + 0.2}]
rect metal4 30.0 [expr {$track(up,vpc) - 0.2}] $joint [expr {$track(up,vpc) + 0.2}]
stack $joint $track(up,vpc) 2 4
rect metal4 -0.8 [expr {$vdd_y - 0.2}] 1.2 [expr {$vdd_y + 0.2}]
stack -0.6 $vdd_y 1 4

# vddlow joins the vdd rail beside the bias
set joint [expr {$bias_left - 0.6}]
stack $joint $vdd_y 1 3
vwire metal3 $joint $vdd_y $track(down,vddlow)
stack $joint $track(down,vddlow) 2 3

# ports on metal
proc pin {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}
pin pre metal4 [dict get $ports s1a in] $level(c)
pin preb metal4 [dict get $ports s1b in] $level(c)
pin q metal4 [dict get $ports s1a out] $route(p)
pin qb metal4 [dict get $ports s1b out] $route(n)
pin d180 metal4 [dict get $ports s2a out] $level(b)
pin d180b metal4 [dict get $ports s2b out] $level(b)
foreach net {vctrl band0 band1 band2} {
    pin $net metal2 [expr {$bias_left - 0.3}] $track(down,$net)
}
pin vdd metal1 [expr {$left + 0.2}] $vdd_y
pin vss metal1 [expr {$left + 0.2}] 0

select top cell
file mkdir build/layout
gds write build/layout/simq_delay_line.gds
quit -noprompt
