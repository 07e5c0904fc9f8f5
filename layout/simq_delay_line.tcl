# make layout runs this in Magic and writes build/layout/simq_delay_line.gds

# device sizes: name kind w l d g s, each split into equal parts no wider than the row allows
set stage_nmos {
    nlatch   n 0.42 0.5  x     y     vss
    nin      n 2.5  0.15 x     in    down
    nsharp   n 3    0.15 sharp x     vss
    npre     n 4.5  0.15 mid   sharp vss
    nfinal   n 18   0.15 out   mid   vss
    nstarve  n 20   0.3  down  vctrl source
    nfloor   n 0.7  0.5  down  vdd   vss
    rdegen   r 0.35 0.52 source -    vss
    switch0  n 0.5  0.15 low0  band0 vss
    switch1  n 1    0.15 low1  band1 vss
    switch2  n 2    0.15 low2  band2 vss
}
set stage_pmos {
    platch   p 1.05 0.5  x     y      vdd
    pin      p 11.25 0.15 x    in     up
    psharp   p 7    0.15 sharp x      vdd
    ppre     p 10.5 0.15 mid   sharp  vdd
    pfinal   p 42   0.15 out   mid    vdd
    pstarve  p 28    0.3 up    vpc    vdd
    switch0b p 1.25 0.15 up0   band0b vdd
    switch1b p 2.5  0.15 up1   band1b vdd
    switch2b p 5    0.15 up2   band2b vdd
}
# bank: name w top bottom, the pull-down cap last
set stage_caps {
    c0b   1.6 x    up0
    c1b   2.3 x    up1
    c2c   2.3 x    up2
    c2d   2.3 x    up2
    c0a   1.6 x    low0
    c1a   2.3 x    low1
    c2a   2.3 x    low2
    c2b   2.3 x    low2
    cdown 3.3 down vdd
}
set bias_nmos {
    nband0   n 0.42 0.15 band0b band0 vss
    nband1   n 0.42 0.15 band1b band1 vss
    nband2   n 0.42 0.15 band2b band2 vss
    nreplica n 11.9 0.3  nbias vctrl sreplica
    rrep1    r 0.35 0.52 sreplica - mreplica
    rrep2    r 0.35 0.52 mreplica - vss
    nfloorr  n 0.42 0.6  nbias vdd vss
    nswitchr n 1.25 0.15 vpc vdd nbias
}
set bias_pmos {
    pband0   p 1    0.15 band0b band0 vdd
    pband1   p 1    0.15 band1b band1 vdd
    pband2   p 1    0.15 band2b band2 vdd
    pdiode   p 12   0.3  vpc vpc vdd
}
set wmax(n) 4
set wmax(p) 5
set wmax(r) 1

# tracks between the rows, from the nmos side up
set zone_tracks {
    down source vctrl vdd band0 band1 band2 in inb sharp x y q qb band0b band1b band2b up vpc mid
}
set bank_tracks {low0 low1 low2 up0 up1 up2}
set pitch 0.45
set gap(n) 1.0
set gap(p) 1.2
set gap(r) 1.0

proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via stacks from the lower metal to the upper, their metal stretched along the tracks
proc stack {x y from to} {
    set sizes {1 0.26 2 0.28 3 0.32}
    set grow {1 {0.05 0 0.05 0} 2 {0.05 0 0.05 0.025} 3 {0.05 0 0.005 0.005}}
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

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# points where each net meets its track, for the track lengths
set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
}

set track_y [dict create]
proc track {net} {
    global track_y
    return [dict get $track_y $net]
}

# nmos terminals reach the tracks on metal1, pmos terminals on metal3
proc terminal {row net x y jog} {
    global rail
    if {$net eq "vss"} {
        rect metal1 $x [expr {$y - 0.115}] [expr {$x + $jog}] [expr {$y + 0.115}]
        rect metal1 [expr {$x + $jog - 0.085}] $y [expr {$x + $jog + 0.085}] $rail(vss)
        return
    }
    if {$net eq "vdd" && $row eq "p"} {
        rect metal1 $x [expr {$y - 0.115}] [expr {$x + $jog}] [expr {$y + 0.115}]
        rect metal1 [expr {$x + $jog - 0.085}] $y [expr {$x + $jog + 0.085}] $rail(vdd)
        return
    }
    if {$jog != 0} {
        rect metal1 $x [expr {$y - 0.115}] [expr {$x + $jog}] [expr {$y + 0.115}]
    }
    set x [expr {$x + $jog}]
    if {[string match *_low* $net] || [string match {*_up[0-9]*} $net]} {
        set target [track $net]
        stack $x $y 1 3
        rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $target
        stack $x $target 2 3
    } elseif {$row eq "n"} {
        set target [track $net]
        rect metal1 [expr {$x - 0.085}] $y [expr {$x + 0.085}] $target
        stack $x $target 1 2
    } else {
        set target [track $net]
        stack $x $y 1 3
        rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $target
        stack $x $target 2 3
        lappend ::passing $x $target
    }
    reach $net $x
}

# equal parts of one device, with its gate contact on the track side only
proc parts {type w} {
    global wmax
    if {$type eq "r"} {return 1}
    return [expr {int(ceil($w / double($wmax($type)) - 1e-9))}]
}

proc device {type w l {tied 1}} {
    set part [expr {double($w) / [parts $type $w]}]
    if {$type eq "r"} {
        return [make sky130::sky130_fd_pr__res_high_po_0p35 l $l guard 1 viagb [expr {$tied ? 100 : 0}]]
    } elseif {$type eq "n"} {
        return [make sky130::sky130_fd_pr__nfet_01v8 w $part l $l nf 1 guard 1 viagb 100 botc 0]
    }
    return [make sky130::sky130_fd_pr__pfet_01v8 w $part l $l nf 1 guard 1 viagt 100 topc 0]
}

# one row of devices from u along the direction dir (+1 or -1); returns the far end
proc row {devices kind u dir base netmap} {
    global gap
    foreach {name type w l d g s} $devices {
        set parts [parts $type $w]
        set part [expr {double($w) / $parts}]
        set cell [device $type $w $l [expr {[dict get $netmap $s] eq "vss"}]]
        lassign [bbox $cell] x1 y1 x2 y2
        set half [expr {($x2 - $x1) / 2}]
        set height [expr {$y2 - $y1}]
        for {set k 0} {$k < $parts} {incr k} {
            set x [expr {$u + $dir * $half}]
            if {$kind eq "n"} {
                set y [expr {$base + $height / 2}]
            } else {
                set y [expr {$base - $height / 2}]
            }
            place $cell $x $y
            set outer [expr {$half + 0.25}]
            if {$type eq "r"} {
                set pin [expr {(0.205 + $height / 2 - 0.595) / 2}]
                terminal n [dict get $netmap $d] $x [expr {$y + $pin}] 0
                set bottom [dict get $netmap $s]
                if {$bottom eq "vss"} {
                    rect metal1 [expr {$x - 0.085}] [expr {$y - $pin}] [expr {$x + 0.085}] $::rail(vss)
                } else {
                    terminal n $bottom $x [expr {$y - $pin}] [expr {-$dir * $outer}]
                }
            } else {
                set strip [expr {$l / 2 + 0.145}]
                if {$kind eq "n"} {
                    set middle [expr {$base + 0.475 + $part / 2}]
                    set pad [expr {$middle + $part / 2 + 0.275}]
                } else {
                    set middle [expr {$base - 0.475 - $part / 2}]
                    set pad [expr {$middle - $part / 2 - 0.32}]
                }
                terminal $kind [dict get $netmap $d] [expr {$x + $dir * $strip}] $middle \
                    [expr {$dir * ($outer - $strip)}]
                terminal $kind [dict get $netmap $s] [expr {$x - $dir * $strip}] $middle \
                    [expr {-$dir * ($outer - $strip)}]
                terminal $kind [dict get $netmap $g] $x $pad 0
            }
            set u [expr {$u + $dir * (2 * $half + $gap($type))}]
        }
    }
    return $u
}

# bank caps below the bank tracks, turned so the bottom plate's contact faces down
proc bank {caps u dir netmap} {
    global bank_y
    # MIM rules keep every other metal3 1.34 um from a cap
    set plate_top [expr {$bank_y - 1.5}]
    set nodes {}
    foreach {name w t b} $caps {
        set cell [make sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
        set wide [expr {$w + 0.4}]
        set x [expr {$u + $dir * $wide / 2}]
        set y [expr {$plate_top - $w / 2 - 0.93}]
        place $cell $x $y 90
        set plate [expr {$y + 0.73}]
        set bottom [dict get $netmap $b]
        set topnet [dict get $netmap $t]
        if {$bottom eq "vdd" || $topnet eq [dict get $netmap down]} {
            lappend nodes [list $topnet $x $plate $bottom]
        } else {
            # the tab keeps clear of the switch terminals that come down to the other bank tracks
            set busy {}
            foreach net [dict keys $netmap] {
                set other [dict get $netmap $net]
                if {[regexp {_(low|up)[0-9]} $other] && $other ne $bottom && [dict exists $::reach $other]} {
                    lappend busy {*}[dict get $::reach $other]
                }
            }
            set tab {}
            for {set k 0} {$k < 40} {incr k} {
                foreach side {1 -1} {
                    set candidate [expr {$x + $side * $k * 0.05}]
                    if {abs($candidate - $x) > $wide / 2 - 0.2} continue
                    set clear 1
                    foreach b $busy {
                        if {abs($b - $candidate) < 0.7} {set clear 0}
                    }
                    if {$clear && $tab eq ""} {set tab $candidate}
                }
            }
            if {$tab eq ""} {error "no room for the tab of $name at $x"}
            rect metal3 [expr {$tab - 0.15}] $plate_top [expr {$tab + 0.15}] [track $bottom]
            stack $tab [track $bottom] 2 3
            reach $bottom $tab
            lappend nodes [list $topnet $x $plate {}]
        }
        set u [expr {$u + $dir * ($wide + 1.3)}]
    }
    return $nodes
}

# nearest point from x towards dir that keeps 0.8 um from the terminals on the next tracks
# and from the pmos terminals that pass the track on metal3
set passing {}
proc clear {x dir y} {
    set busy {}
    dict for {net xs} $::reach {
        if {abs([track $net] - $y) < 0.6} { lappend busy {*}$xs }
    }
    foreach {px py} $::passing {
        if {$py < $y + 0.3} { lappend busy $px }
    }
    for {set k 0} {$k < 600} {incr k} {
        set candidate [expr {$x + $dir * $k * 0.05}]
        set ok 1
        foreach other $busy {
            if {abs($other - $candidate) < 0.8} {set ok 0; break}
        }
        if {$ok} {return $candidate}
    }
    error "no clear point from $x"
}

proc riser {net x from} {
    set y [track $net]
    rect metal4 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $y
    stack $x $y 2 4
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    reach $net $x
}

# layout
load simq_delay_line -force
select top cell
snap internal

proc height {devices type} {
    set top 0
    foreach {name t w l d g s} $devices {
        if {$t ne $type && !($type eq "n" && $t eq "r")} continue
        lassign [bbox [device $t $w $l]] x1 y1 x2 y2
        set top [expr {max($top, $y2 - $y1)}]
    }
    return $top
}

set nmos_top [expr {max([height $stage_nmos n], [height $bias_nmos n])}]
set pmos_height [expr {max([height $stage_pmos p], [height $bias_pmos p])}]
set rail(vss) 0
set y [expr {$nmos_top + 0.5}]
foreach net $zone_tracks {
    dict set track_y $net $y
    set y [expr {$y + $pitch}]
}
set zone_top [expr {$y - $pitch}]
set pmos_base [expr {$zone_top + 0.5 + $pmos_height}]
set rail(vdd) $pmos_base
set bank_y -0.8
foreach net $bank_tracks {
    dict set track_y $net $bank_y
    set bank_y [expr {$bank_y - $pitch}]
}
set bank_y [expr {$bank_y + $pitch}]

# nets of one stage half: the half's own node is x, the other's y
proc half_nets {stage half in out} {
    set other [expr {$half eq "a" ? "b" : "a"}]
    set map [dict create vss vss vdd vdd vctrl vctrl vpc vpc band0 band0 band1 band1 band2 band2 \
        band0b band0b band1b band1b band2b band2b in $in out $out]
    foreach net {down source up sharp mid low0 low1 low2 up0 up1 up2} {
        dict set map $net ${stage}_${net}${half}
    }
    dict set map x ${stage}_n${half}
    dict set map y ${stage}_n${other}
    return $map
}

# half a runs left of the stage's centre line and half b mirrors it
proc stage {name centre in inb out outb} {
    global stage_nmos stage_pmos stage_caps rail
    foreach half {a b} dir {-1 1} input [list $in $inb] output [list $out $outb] {
        set map [half_nets $name $half $input $output]
        set start [expr {$centre + $dir * 0.7}]
        set nend [row $::stage_nmos n $start $dir 0 $map]
        set pend [row $::stage_pmos p $start $dir $rail(vdd) $map]
        set nodes [bank $::stage_caps $start $dir $map]
        set node [dict get $map x]
        set xs {}
        foreach item $nodes {
            lassign $item net x y bottom
            if {$net eq $node} {lappend xs $x; set ybar $y}
        }
        # the bank joins its node as near the latch as the other terminals allow
        set join [clear [lindex $xs 0] $dir [track $node]]
        lappend xs $join
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        rect metal4 [expr {$xa - 0.25}] [expr {$ybar - 0.25}] [expr {$xb + 0.25}] [expr {$ybar + 0.25}]
        riser $node $join $ybar
        foreach item $nodes {
            lassign $item net x y bottom
            if {$net ne $node} {
                riser $net $x $y
                set shift [expr {$dir * 1.2}]
                rect metal3 [expr {$x + $shift - 0.15}] [expr {$y + 0.5}] [expr {$x + $shift + 0.15}] [track $bottom]
                stack [expr {$x + $shift}] [track $bottom] 2 3
                reach $bottom [expr {$x + $shift}]
            }
        }
        set ends($half) [expr {$dir > 0 ? max($nend, $pend) : min($nend, $pend)}]
    }
    return [list $ends(b) $ends(a)]
}

proc bias {u} {
    global rail
    set map [dict create]
    foreach net {vss vdd vctrl vpc band0 band1 band2 band0b band1b band2b} {
        dict set map $net $net
    }
    foreach net {nbias sreplica mreplica} {
        dict set map $net $net
    }
    set nend [row $::bias_nmos n $u 1 0 $map]
    set pend [row $::bias_pmos p $u 1 $rail(vdd) $map]
    return [expr {max($nend, $pend)}]
}

# placement along the line: bias, stage 1, stage 2
dict set track_y nbias [track x]
dict set track_y sreplica [track source]
dict set track_y mreplica [track down]
foreach net {pre d180} { dict set track_y $net [track in] }
foreach net {preb d180b} { dict set track_y $net [track inb] }
foreach stage {s1 s2} {
    foreach half {a b} {
        foreach net {down source up sharp mid} {
            dict set track_y ${stage}_${net}${half} [track $net]
        }
        foreach net {low0 low1 low2 up0 up1 up2} {
            dict set track_y ${stage}_${net}${half} [track $net]
        }
    }
    dict set track_y ${stage}_na [track x]
    dict set track_y ${stage}_nb [track y]
}

proc span {devices} {
    global gap
    set u 0
    foreach {name type w l d g s} $devices {
        lassign [bbox [device $type $w $l]] x1 y1 x2 y2
        set u [expr {$u + [parts $type $w] * ($x2 - $x1 + $gap($type))}]
    }
    return $u
}
set bank_span 0
foreach {name w t b} $stage_caps {
    set bank_span [expr {$bank_span + $w + 1.7}]
}
set half_span [expr {0.7 + max([span $stage_nmos], [span $stage_pmos], $bank_span)}]

set left 0
set bias_end [bias 2.0]

# vpc capacitor under the bias devices
set cell [make sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set origin [expr {2.0 + 15.93}]
place $cell $origin [expr {-0.8 - 15.2}]
rect metal4 [expr {$bias_end + 0.3}] -10 [expr {$bias_end + 0.7}] [track vpc]
stack [expr {$bias_end + 0.5}] [track vpc] 2 4
rect metal3 [expr {$bias_end + 0.25}] [expr {[track vpc] - 0.25}] [expr {$bias_end + 0.75}] [expr {[track vpc] + 0.25}]
reach vpc [expr {$bias_end + 0.5}]
rect metal3 [expr {$bias_end + 1.35}] -1.0 [expr {$bias_end + 1.65}] [track vdd]
stack [expr {$bias_end + 1.5}] [track vdd] 2 3
reach vdd [expr {$bias_end + 1.5}]

set s1 [expr {max($bias_end, $origin + 16.0) + 1.0 + $half_span}]
stage s1 $s1 pre preb q qb
set s2 [expr {$s1 + 2 * $half_span + 1.0}]
stage s2 $s2 q qb d180 d180b
set right [expr {$s2 + $half_span + 1.0}]

# zone supply joins the top rail at the left end
rect metal3 0.85 [track vdd] 1.15 $rail(vdd)
stack 1.0 [track vdd] 2 3
stack 1.0 $rail(vdd) 1 3
reach vdd 1.0

# rails, well and tracks
rect metal1 $left -0.115 $right 0.115
rect metal1 $left [expr {$rail(vdd) - 0.115}] $right [expr {$rail(vdd) + 0.115}]
rect nwell 0.5 [expr {$rail(vdd) - $pmos_height - 0.3}] [expr {$right - 0.3}] [expr {$rail(vdd) + 0.3}]
dict for {net xs} $reach {
    set y [track $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.14}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.14}]
}

# ports on metal
proc pin {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}
foreach net {pre preb q qb d180 d180b vctrl band0 band1 band2} {
    pin $net metal2 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.1}] [track $net]
}
pin vdd metal1 [expr {$left + 0.2}] $rail(vdd)
pin vss metal1 [expr {$left + 0.2}] 0

select top cell
file mkdir build/layout
gds write build/layout/simq_delay_line.gds
quit -noprompt
