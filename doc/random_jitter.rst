Random jitter estimate
======================

The rj bench (``benches/rj.py``) estimates the random jitter that the input buffer, the delay
line, the lane chains and the pump with its bias add to lane 0's four outputs, integrated from
10 kHz to 100 MHz. ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate from simulated impulse sensitivities and device noise.
No noisy transient is run, and the jitter of a noiseless run is never read as random jitter.

Circuit
-------

The bench simulates the psij bench's path (``python/simq/path_deck.py``): a clean ck_in
through 100 ohm and 20 fF with 60 ps edges into the input buffer, the line at the preset lock
of ``benches/loop_presets.json`` with vctrl and vdcc held, and all sixteen lanes with the
core's loads. The line is its extraction and every other cell its schematic. It runs at
500 MHz, the worse rate, because the line is slowest there and a white source folds 40% of
its edge variance into the band at 500 MHz against 25% at 800 MHz.

Impulse sensitivity
-------------------

A noiseless pilot runs until every slow node (the input buffer's bias nodes and the line's
vpc) changes by at most 0.3 mV a cycle and each output's edges two periods apart lie within
0.05 ps of two input periods. Its last cycle gives each timing node's two kick windows, from a
quarter of the transition's 10 to 90% span ahead of its 10% crossing up to its 90% crossing.

The kicked run injects 0.5 fC pulses of 4 ps at ten taus across each window, twenty kicks a
node, through a voltage-controlled current source on a PWL control voltage. The noiseless run
is the same deck with the source's gain at zero, so both share the PWL breakpoints and time
grid. Both run at the same time, 200 steps a cycle. One tau of each group falls in a cycle,
and a group holds nodes that reach different outputs:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Nodes
     - Groups
     - Outputs reached
   * - input buffer: adj, edge, edgeb, true, comp, pre, preb, i, ib
     - one each
     - all four
   * - stage 1 of the line: na, nb, sa, sb, both driver mids, q, qb
     - one each, the i and ib lane chains riding with the first four
     - lane0_q and lane0_qb
   * - lane chains of q and qb: stage1, output
     - two
     - its own output

Each kick is read at the rising edge that its transition drives, against the noiseless run,
which gives h(tau) in s/C. For a path shorter than half a period that is the transition
whose midpoint comes closest before the edge. The input buffer's nodes reach q and qb through
the transition that drives i and ib, since q and qb come from the same input edges a quarter
period later and that path runs past half a period at ss. The bench repeats one cycle's kicks
at twice the charge and stops if the shift is not 2 within 10%.

Noise sources
-------------

For every window a small ``.noise`` deck holds the devices that drive the node, with every
terminal on a source at the pilot's voltages at the tau of the window's largest h. The node
itself sits on a held source read through a unit transimpedance, so the output noise is the
drain current noise in A/sqrt(Hz), from 10 kHz to 10 GHz. A stack takes the devices whose
channels join the node to a rail through free nodes, and the generators of the bias nodes on
their gates with their decoupling capacitors, so the input buffer's adjuster bias and the
line's vpc come with the nodes they starve. A bias node must swing less than 30 mV over the
cycle. The decks use the default solver, because KLU breaks ``.noise``.

The pump and bias are one more deck, with vctrl held at the lock point and the source and the
sink both on, whose output is their difference. Noise common to both currents, most of the
bias's flicker, does not move the lock and cancels there. A pump current i_n moves the lock
point by ``T/4 * i_n / I_cp``, where I_cp is read with the source and the sink on in turn.

Integration
-----------

The top point of each noise listing is taken as its white floor and the rest as its excess
(flicker). The output edges sample the noise filtered by h at the input rate, so the edge
timing spectrum below f_in/2 is

    S_x(f) = S_white * (integral of h^2) / f_in + sum over m of |H(f + m f_in)|^2 S_excess(f + m f_in)

since an h shorter than a period folds a white floor flat and exactly. The line's share then
passes the loop's high-pass ``(f/f_bw)^2 / (1 + (f/f_bw)^2)`` at the specification's floor
of the bandwidth, f_in/100, which gives the larger estimate. The input buffer's and lanes'
shares pass unfiltered. The pump's share is ``(T / 4 I_cp)^2 (S_white / 2 + S_excess / 4)``
through the loop's low-pass at the ceiling f_in/20, again the larger estimate, since each side
reaches vctrl for half of every period. Blocks add in power, and the bench prints each
output's total, the worst (``jitter_rms_ps``) and each block's share at the worst output.
Phase noise is ``L(f) = (2 pi f_in)^2 S_x(f) / 2``, after "Jitter" (lecture notes on jitter
definitions, phase noise and their conversions), sections "Phase Noise to Jitter" and "Phase
Noise Modeling".

What the estimate leaves out
----------------------------

- the cyclostationary shape of each source between bias points, since one bias point stands
  for a whole window
- a kick's effect on later edges, which read about 2% of its shift at the next edge
- the correlation between a node's two windows, and between na and nb through the shared vpc
- the transition of a node that drives only an output's falling edge
- the duty integrator, detector, divider, sensor and supply noise, with vdcc and the rails
  held ideal
- lanes 1 to 3, which differ from lane 0 only by their chains' own noise

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - jitter_rms_ps (worst output)
     - inbuf
     - line
     - lanes
     - pump and bias
     - run time (min)
   * - tt
     - 0.535 (lane0_q)
     - 0.418
     - 0.196
     - 0.015
     - 0.271
     - 5.9
   * - ss
     - 0.559 (lane0_q)
     - 0.450
     - 0.257
     - 0.021
     - 0.209
     - 7.3
   * - ff
     - 0.515 (lane0_q)
     - 0.330
     - 0.195
     - 0.013
     - 0.343
     - 7.9

The figures come from ``signoff sim signoff/simq.toml rj`` at each corner on commit b384f0a
(2026-12-24, ss from 06:40 and tt from 06:48 UTC, beside other work on the machine), with the line from its
extraction and every other cell from its schematic, and at ff on commit d67f8ce (from
07:01 UTC, with the crossings' runs beside it). The stretch limit of 2.5 ps holds at every
corner. At ff the kick linearity read 2.15, inside its 10% bound, and the pump current 78.8 uA. At both corners the input buffer's share is mostly flicker, and the
plot shows it ahead of every other block over most of the band.

.. image:: plots/phase_noise_ss.png

The CI run of 2026-12-24 from 07:52 UTC (commit a5d2801) gave the same three figures. The
plot comes from ``doc/phase_noise.py`` on that run's recorded spectra at ss.
