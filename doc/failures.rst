Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are
schematic, from private runs of the block benches at typical unless a corner is named.

Auxiliary amplifier gain on the NMOS cascodes
---------------------------------------------

The first cotar_auxn (NMOS pair 10u/0.5u, PMOS load 4u/1u) gave 22 dB, and the whole
amplifier 60.5 dB. In SG13G2 an NMOS in weak inversion has gm/gds of only 20 to 40 at any
length, and the pair ran at 0.14 V of Vds, so the pair's own gds set the gain. The PMOS
load's gds was 25 times smaller and did not matter.

Fix, in steps: the level-shift followers moved into their own wells (less shift, so the
pair gets about 0.3 V of Vds), the pair went to 2 um, the sinks to 1 um, the NMOS cascodes
to 0.5 um and the input pair to weak inversion (160u/0.3u, gm 1.9 mS). Typical gain rose to
74 dB. It is still short of the 80 dB row, so dc_gain stays on the pending list. The next
step is a cascode inside the auxiliary amplifier, which the headroom at 1.08 V allows only
just.

Boost loop margin
-----------------

With the auxiliary pair at 5u/4u the NMOS boost loop crossed at 43 MHz with 28 degrees of
margin. The pair's gate loaded the level-shift follower (3 uA), and that pole sat near
30 MHz. The pair went to 3u/2u and the follower to 9 uA (16u/0.13u). The margin is now
61 degrees on the NMOS loop and 54 degrees on the PMOS loop, at a cost of 1.5 dB of gain.

Mirror ratio and finger width
-----------------------------

A bias replica drawn as one 20 um finger fed a source drawn in 10 um fingers, and the core
current came out 45% high. The narrow-width effect differs between the two finger widths.
Every replica in cotar_bias now uses the finger width of the device that it mirrors.

Replica drain voltage
---------------------

The self-biased wide-swing master first set vref_n at 61 mV, not 150 mV, because the
cascode replica (0.5 um) has a higher threshold than the sink replica (1 um) and also sees
body effect. The resistor was lengthened from 9 um to 33 um (about 13 kohm) on the NMOS side
and to 39 um on the PMOS side.

Sink split
----------

The plan split each sink into 135 uA fixed and 45 uA from the CMFB. With 10 uA per sink
finger that ratio needs a fractional finger, so the split is 120 uA fixed (12 fingers at
the master's own density) and 60 uA from the CMFB.

Reference cut-off at slow_cold
------------------------------

The first reference cut-off was a 4u/0.13u NMOS in series with the iref pin. At slow_cold
its gate has only about 0.55 V above the master's cascode gate, the short device's
threshold is near 0.5 V, and the pin rose to 0.95 V, where the bench mirror on 1.08 V
delivers only 8.6 uA. The cut-off is now 10u/1u, whose threshold is lower because of the
reverse short-channel effect.

Feedback polarity in the first benches
--------------------------------------

The core gives outp - outn = +A (inp - inn), so the feedback capacitor from outp must
return to inn. The first ac, loop and step benches tied Cf from outp to inp, which is
positive feedback in phase 2. They were rewired to cross, as the stage does, and a step on
the bottom plates is inverting, so the step bench drives side p down to move the output up.

Operating point from a dot analysis card
----------------------------------------

The open-loop bench with ``.ac`` as a card stopped with "Too many iterations without
convergence", while the same circuit converged when ``op`` ran first from a control block.
Every bench now runs ``op`` (or its transient) from a control block.

CMFB static error
-----------------

The plan's form, a DDA whose outp and outn devices feed a PMOS mirror into the vcmfb diode
while the vcmo devices draw from the diode node, gave +70 mV of common-mode error at
slow_cold and -77 mV at fast_hot. The bias current of each degenerated device,
(vcmo - Vgs)/R, moves about 40% over the corners while the core still needs the same diode
current, and no mirror ratio fixes that. The vcmo devices also sat near Vds = 0 on the
diode node. cotar_cmfb now has two paths. The fast path keeps the degenerated outp and
outn devices, each with its own rppd resistor, and the diode node. A slow difference
amplifier of four matched long-L devices with their own resistors compares outp and outn
with vcmo and trims the mirror, so the error at the swing ends is 10 to 12 mV. The sinks'
1.7 pF on vcmfb puts the diode pole at 31 to 51 MHz, near the crossover, so MIM capacitors
across the fast resistors add a zero near 20 MHz.

Power-down operating point at slow_cold
---------------------------------------

The wake, function and start-up benches begin in power-down, and at slow_cold their
operating point failed in every ngspice homotopy, with NaN spreading from the floating
bench reference pin. In power-down many nodes are joined only through devices that are
off by 1e-20 A at -40 C. Every bench now runs with rshunt=1e12, 1 Tohm from each node to
ground, which draws under 1 nA in all from a 1.32 V supply.

Power-down leakage through the bias copies
------------------------------------------

At fast_hot the first power-down current was 0.86 uA against the 1 uA row. A listing of
every device's current in power-down showed that the PMOS line clamps fed about 0.12 uA
each into the bias copies xm1 to xm3, whose two long-L devices are both off. Long-L NMOS
leaks most in this kit, because its threshold is lowest. Each copy now has a
short-channel NMOS switch between its cascode and its mirror device, which drops only a
few mV when on, and the total fell to 0.48 uA. Narrowing the enable logic, tried first,
saved only 0.04 uA. The rest is the core's own stack, about 0.38 uA through four off
devices per side and the tail.

Gain at the hot corners
-----------------------

The dc_gain row has been attempted four times on the schematic, with the CI configuration
at every corner:

#. Plan sizes: 60.5 dB at typical.
#. Longer NMOS devices and a weak-inversion input pair: 74 dB at typical, 67.8 dB at
   slow_hot.
#. A cascode on the auxiliary NMOS pair, its gate one PMOS Vsg above vref_n: 84 dB at
   typical, 69 to 75 dB at the hot corners. At fast_hot the auxiliary cascode ran out of
   Vds, because the main cascode's gate (its output) falls with the fast NMOS threshold.
#. Sinks at 2 um, a low-density cascode replica that makes vref_n rise about 0.3 mV/K,
   the CMFB share at the fixed sink's density, and a 30 um main cascode with a higher Vgs:
   80.5 dB at fast_hot and 80.8 dB at slow_hot, nominal.

The row is met at every corner, but with about 0.5 dB to spare at 105 C, and 2 of the 40
fixed-seed mismatch samples at fast_hot fall to 79.0 dB. The margin trades against the
output swing at slow_hot, whose end gain is 67.0 dB against 66 dB, because vref_n
sets both the sinks' output resistance and the cascode's share of the 0.29 V at the
swing's low end. A wider follower for the auxiliary cascode bias gave 81.4 dB at fast_hot
but cost 0.7 dB at slow_hot, so it was not kept.

Held sample at wake
-------------------

The wake bench printed a final output of 0.467 V at fast_hot instead of 0.5 V, although it
settled to its own final value in time. In power-down the outputs leaked down to 20 mV,
and when phase 2 closed Cf the step pushed the summing nodes below ground, where the
stage's off NMOS switches conduct. cotar_enable now parks the outputs at vcmo in
power-down, and the error fell to 1.8%. The rest comes from the wake itself: the sinks
come up ahead of the PMOS sources and pull both outputs to about 40 mV for 30 ns. Holding
the park for 50 ns into the wake cut the error to 0.95% but made the common mode settle
90 ns later at typical, so it was not kept. The item stays open (wake_charge).

Start-up operating point at slow_cold
-------------------------------------

After the bias copies got their power-down switches and the outputs their park devices,
the start-up bench stopped at slow_cold before its first time point: with the supply at
0 V every node of the amplifier is held only by 1e-20 A of leakage and the 1 Tohm shunts,
and no gmin or source stepping found an operating point (the same deck solved at 27 C).
A supply ramp starts from a discharged chip, so the bench now begins its transient from
0 V on every node (``uic``) and solves no operating point. The stage samples through the
ramp, so its capacitors are charged before phase 2 as before.

Gain at the hot corners, second round
-------------------------------------

The first circuit gave 80.5 dB at fast_hot and lost four of ten mismatch samples there. An
operating-point listing at fast_hot showed the auxiliary cascode xk1 in cotar_auxn at 95 mV
of Vds against 158 mV of saturation. Its gate followed vref_n up by one PMOS Vsg, while the
cascode gate that it drives follows the NMOS threshold, so at fast_hot the two stacked
devices under the output had 0.32 V between them and the tail. At slow_hot the same
listing put the pair at the edge instead. Figures below are schematic, from private runs of
the ac bench with no mismatch unless stated.

#. A 15 um NMOS cascode, for a higher gate: 84.4 dB at fast_hot, but 80.1 dB at slow_hot and
   0.95 Vpp of swing there. Not kept.
#. The auxiliary cascode gate taken from the reference follower's output plus 5 uA through
   28 kohm of rppd, so the pair keeps about 0.2 V of Vds at every corner: 82.2 dB at slow_hot.
#. PMOS cascodes lengthened from 0.2 to 0.4 um (gm/gds from 39 to 68 at slow_hot): the PMOS
   side rose from 21 to 36 Mohm, and slow_hot reached 82.6 dB.
#. A longer auxiliary mirror load. At slow_hot the load set the gain (3.9 Mohm against 8 Mohm
   of cascoded pair). 8u/4u gave 83.9 dB and 16u/8u 85.1 dB, but the mirror pole then pulled
   the boost crossover from 27 to 15 MHz, below the main loop's, and settling at slow_hot
   went from 46 to 70 ns. 12u/6u with the compensation device cut from 3u/3u to 1.5u/1.5u
   gives 84.6 dB at slow_hot, a 30 MHz boost crossover and 51.5 ns of settling.

A wider auxiliary pair (8u/2u, or 6u/1u) was tried for gm and cut the NMOS boost margin to
35 and 46 degrees. The 15 um cascode was then taken back to 30 um, which returned the swing
without losing gain. The worst mismatch sample is now 84.38 dB at slow_hot (``signoff sim``
of the ac bench, ten samples at each corner).

Wake from power-down, second round
----------------------------------

The first circuit woke in 564 ns at slow_cold and left the held sample 1.8% low at
fast_hot. Each attempt below is schematic, from private runs of the wake bench at the four
corners, as wake_ns from en.

#. A sources-ready detector in cotar_enable holds both cascodes off through the auxiliary
   amplifiers' clamps and keeps the outputs parked until a copy of a source finger carries
   70% of its current. The CMFB trim stays preset until then. The held sample now keeps its
   charge (final error 0.007 to 0.035%), but the wake took 445 to 643 ns. The auxn followers
   and tails came up after ready, because vb_lsp and vb_auxn followed vb_src, and vb_auxn and
   vb_lsn dipped to -0.2 V through the PMOS copies' cascode gate.
#. The auxn tails and the auxp shifter sinks became copies of the sinks on vb_sink (vb_auxn
   and vb_lsn are gone), the vb_lsp line current doubled, and the assist pulse adds about
   40 uA into the master that sets vb_sink, the line that every other line follows. ready now
   rises 30 to 60 ns after en, and the wake took 399 to 523 ns. At release the PMOS cascodes
   conduct before the NMOS ones, the common mode jumps to 1.05 V, the trim integrator winds
   up and the common mode needs 150 to 200 ns to come back into its 0.5 mV band.
#. The trim preset held for a further 55 ns through an RC that let go slowly: 405 to 514 ns.
   Held for 110 ns with a sharp edge: 326 to 452 ns.
#. The NMOS cascodes released first, and the PMOS cascodes and the output park 20 to 40 ns
   later (ready_b, then ready_p): 323 to 430 ns. The common mode is still last, because the
   preset leaves the trim up to 70 mV of common mode away from its final value at slow_cold.

On the CI run at commit 2256e94, with the core extracted, the wake takes 321.5 ns at tt,
426.1 ns at slow_cold, 388.2 ns at slow_hot and 389.0 ns at fast_hot, and the first output
is within 0.056% of twice the held input at every corner.

Not kept: four times the current in the trim's difference legs for the first 110 ns
(441 to 612 ns, because the legs' operating point moves with the current), and a 0.1 pF
integrating capacitor with the slow RC preset (503 to 670 ns). The row stays on the pending
list with its best figures. The next step is a preset that lands the trim within a few mV,
or a trim that is not needed at the wake's output level.

Input common mode in the step and loop benches
----------------------------------------------

Both benches held the summing nodes only through 1 Gohm from their DC servo. The input
pair's gate leakage (about 50 pA at tt and 160 pA at fast_hot) flowed out through those
resistors and lifted the input common mode to 0.30 V at tt and 0.41 V at fast_hot, instead
of the 0.25 V that the stage's sum switches set. A lower feed resistance could not fix this
without the step drifting out of its 0.1% band. The benches now carry a common-mode servo
that lowers both drives until the summing nodes sit at vcmi, within 0.3 mV at every corner.
settle_ns moved by at most 0.27 ns (fast_hot) and pm_deg by at most 0.24 degrees.

Input-to-output coupling in the drawn core
------------------------------------------

The first CI run with the core extracted gave a function error of 0.077% at tt (0.0073% on
the schematic), and every conversion came out about 0.15% large. The extracted netlist
held 2.35 fF from outp to inp and 1.21 fF from outp to inn, because the layout script
placed the Metal3 trunks of an input and an output side by side over the cell's height.
Coupling from an output to the input of its own side adds positive feedback, so the net
1.3 fF raised the stage gain. The script now keeps every input trunk 3 um from every output
trunk. The four couplings are 0.06 to 0.36 fF and nearly balanced, and the function error
at tt is 0.022% (``signoff sim`` of the function bench, core extracted).

Gain at fs, 1.08 V, 105 C
-------------------------

The crossings run gave 78.2 dB at fs, 1.08 V, 105 C (rout_n 7.7 Mohm). An operating point
there (schematic) put the auxn cascode xk1 in triode (93 mV of Vds against 157 mV) and its
pair xp1 at its edge (187 mV against 194 mV). The NMOS cascode gate, which is the auxn
output, sits at foldn plus the cascode's Vgs, only 0.48 V with a fast NMOS at 105 C, and the
auxn tail, pair and cascode need about 0.53 V under it. Attempts, each at fs 1.08 V 105 C
and at the four corners (ac bench, schematic, no mismatch):

- NMOS cascodes at 0.3 um instead of 0.5 um, for a higher threshold: 77.1 dB. The gate
  rose less than the cascode's output resistance fell.
- auxn pair at 6u/2u instead of 3u/2u: 73.7 dB. The pair's lower Vgs lifts its tail, so its
  own Vds shrinks by as much as its saturation voltage does.
- NMOS cascodes at 15 um instead of 30 um, for a higher gate: 84.1 dB, but the swing at
  slow_hot fell to 0.97 Vpp against the 1.0 Vpp row.
- NMOS cascodes at 22 um: 81.0 dB at the crossing, 84.8 dB at slow_hot and 86.8 dB at
  fast_hot, with 1.0275 Vpp of swing at slow_hot (schematic and extracted alike). This is
  the landed size. It moves 28 mV of swing margin into the auxn stack.

Operating points of the swing bench
-----------------------------------

On the schematic at slow_cold the swing bench gave 0.31 Vpp with 30 um cascodes and 0.12 Vpp
with 22 um ones, while the extracted core gave 1.3 Vpp. The gain read 90 dB up to 40 mV of
output and then dropped to 37 dB. The operating point at that level had failed, and
ngspice's fallback, a transient from zero, left the 1 F servo capacitor where it started, at
0.69 V of output instead of 0.06 V. Retrying with more iterations or gmin steps failed as
well, and DC sweeps from the last level failed at the same points. The extracted core at tt
failed the same way at 0.6 V of output, the level where its range ended.

A failed point reads as a low gain only by chance. The bench then solved each level's
operating point first, and kept the level only if the servo's hold node equalled its error
node, as it must at DC. A level with no solution counted as below 66 dB, so the figure was
the range proven on solved points, and the bench printed how many levels it refused
(unsolved_points). The sweep that replaced it is in the next entry.

Run time of the swing bench
---------------------------

The swing bench solved about 70 fresh operating points per corner, each one through dynamic
gmin stepping, with an ac run at every level. It took 3 to 6 minutes a corner, the longest
bench in CI. Each end is now one DC sweep of vtarget from zero to 0.9 V in 1.25 mV steps,
and every point starts from the solution of the one before. The gain at a level is the
sweep's central difference, d(outp - outn)/d(sump - sumn) over the two neighbouring levels.
As in the entry above, a level is used only where hold equals err, and an unsolved or
missing level counts as below 66 dB. The bench prints solved_points (1442 when both sweeps
finish) beside unsolved_points.

At 66 dB the input moves by only 1.25 uV between the two neighbours. The input difference is
-v(hold) through the servo's linear sources, and hold stays under 0.1 mV, so Newton's last
update of it is below vntol (0.1 uV) and the error left after it is much smaller. We checked
the precision in three ways:

- on every level where the old bench ran ac at 10 Hz, the two gains agree to 0.01 dB at all
  four corners;
- a sweep with reltol 1e-6 and vntol 1e-9 moved the gain between 64 and 68 dB by at most
  0.003 dB at slow_hot;
- near the ends the gain falls by about 0.13 dB per step, so either difference is worth
  about 0.1 mV of output.

The table holds ``signoff sim`` of the swing bench at 1.08 V with the core extracted, the old
bench at a88c6dd and the sweep at 4716584. Each ran two corners at a time, and the run time
is that of one corner.

========= ====== ========= ======= ======= ============== ========== ==========
Corner    Bench  swing_vpp upper   lower   cm error high, unsolved   Run time
                 (Vpp)     (V)     (V)     low (mV)       levels
========= ====== ========= ======= ======= ============== ========== ==========
tt        old    1.2075    0.59875 0.60875 -14.94, -15.39 1          342 s
tt        sweep  1.2175    0.60875 0.60875 -15.39, -15.39 0          9 s
slow_cold old    1.3000    0.65000 0.65000 -30.31, -30.31 0          327 s
slow_cold sweep  1.3000    0.65000 0.65000 -30.31, -30.31 0          10 s
slow_hot  old    1.0275    0.51375 0.51375 -10.92, -10.92 0          193 s
slow_hot  sweep  1.0275    0.51375 0.51375 -10.92, -10.92 0          6 s
fast_hot  old    1.0750    0.53750 0.53750 -10.70, -10.70 0          184 s
fast_hot  sweep  1.0750    0.53750 0.53750 -10.70, -10.70 0          8 s
========= ====== ========= ======= ======= ============== ========== ==========

The two benches agree at every end except the upper one at tt. There the old bench's fresh
operating point failed at 0.6 V, and its end stopped at 0.59875 V. The sweep solves that
level. A fresh operating point and ac at each 1.25 mV level from 0.6 to 0.611 V, run by hand
in a session of their own, all solved and gave the sweep's gain to 0.003 dB, with 66.17 dB
at 0.60875 V and 65.95 dB at 0.61 V. The 10 mV between the two figures is the level the old
bench refused.

On the schematic core at slow_cold the old bench refused 6 levels, the first at 0.06 V of
output, and gave 0.114 Vpp in 51 s. The sweep solves every level in 5 s and gives 1.3 Vpp,
with 0.65 V at each end and -30.31 mV of common-mode error, as on the extracted core. Above
60 dB the schematic and extracted gains differ by at most 0.01 dB. The failures on the
schematic were therefore in the fresh operating points, not in the circuit.

Open loop in the phase gaps
---------------------------

The function bench's output jumped by about 0.9 V at the end of every phase 2, from
-0.55 V to +0.36 V in the 10 ns gap after 690 ns. On the sequencer's phases, whose gaps are
15 ns, it went from -0.55 V to +0.78 V. In both gaps every switch around the amplifier was
open, because the feedback switches followed amplify like the bottom-plate short. The
amplifier then ran open loop on the charge that the opening feedback switches coupled
through Cf onto the summing nodes, and slewed towards a rail at about 90 V/us until the
phase 1 short pulled the output back. The output at the end of phase 2 is read before the switches open, so
error_pct did not show it. A next stage that opened its sampling switch late would,
because the output had moved by 50 mV within 0.3 ns of amplify falling. The gap before
phase 2 did the same from zero, by 0.23 V.

We now keep Cf across the amplifier outside phase 1 in the stage that runs on the
sequencer's phases. Two cross-coupled NORs drive the feedback switches and the phase 1
lines (input, Cf reset and output short) from sample_bottom:

- the phase 1 lines rise only once the feedback line has fallen;
- the feedback line rises only once the phase 1 lines have fallen, so Cf never ties the
  output to vcmo.

The break before make is 0.2 to 0.4 ns over the corners. The bottom-plate short still
follows amplify, and the sequencer is unchanged. The charge on the summing nodes is the
same as before, because the feedback switches only ever drive the Cf plate from the output.

The figure is excursion_v, the largest amount by which outd leaves the span between its
settled values on either side of a phase edge, over the 11 edges of the six conversions
(``signoff sim`` of the function bench, schematic):

========= ============================= ========== ==================
Corner    Feedback on amplify (before)  Cf kept    error_pct, kept
========= ============================= ========== ==================
tt        0.784 V                       0.051 V    0.0073%
fast_hot  not run                       0.072 V    0.0200%
slow_cold not run                       0.032 V    0.0070%
========= ============================= ========== ==================

With the feedback on amplify, error_pct read at the same times from the waveform was
0.0072% at tt. The output now holds within
0.4 mV through the gap after phase 2. What is left is a dip of up to 73 mV for about 0.5 ns
as phase 1 starts, while the feedback PMOS's gate edge couples into the Cf plate on the
high output and the loop is still closed, and an overshoot of up to 29 mV in phase 2's own
settling. The output short takes the first back to zero. The stage that the wake and
start-up benches use keeps its old clocks, and their waveforms are unchanged.

Model settling
--------------

The real-number model is a single pole with a slew limit. Its first form took the pole from
the ac deck (unity_hz over the DC gain), and it settled 30 to 55% faster than the
transistors. The transistors' 0.5 V step first follows a single pole with the loop's time
constant (3.1 to 4.7 ns), overshoots by about 1%, and then returns with a time constant of
5 to 12 ns, which sets the 0.1% settling. A 20 mV step at tt settles in 42.9 ns against
44.1 ns for the 0.5 V step, so the slow part is linear and not a slew effect. It comes from
the boost loops, and the open-loop gain-bandwidth does not show it. At tt, slow_cold,
slow_hot and fast_hot the NMOS boost loop crosses at 29.0, 35.6, 22.7 and 23.8 MHz (boost
bench), below the main loop's 46.7, 50.8, 34.2 and 42.5 MHz. Each figure below is from
``signoff sim`` of the model bench, core extracted, as settle_error_pct at the same four
corners.

#. Pole from the ac deck: 39.9, 29.7, 32.6 and 55.0%. The model settled in 26.5, 24.8, 35.9
   and 29.1 ns, against 44.1, 35.2, 53.3 and 64.7 ns.
#. Time constant from the crossover of the loop bench, which holds the amplifier's input
   capacitance and the stage's own load (46.7, 50.8, 34.2 and 42.5 MHz, against 46.8, 50.9,
   34.1 and 42.0 MHz from a third of unity_hz). The errors were within 0.4 points of the
   first attempt's, so the feedback factor and the load were not the cause.
#. Pole from a 20 mV step of the transistors at the same corner: the pole of a single-pole
   amplifier whose step settles into the same band in the same time. 2.6, 3.4, 3.4 and
   2.5%, with the small step settling in 42.9, 33.7, 51.5 and 63.1 ns.

The third form is kept. Its pole comes from a transistor step rather than from an ac run,
so the row now shows that the 0.5 V step settles as the small step does, with the slew
limit added. The bench prints the ac run's pole beside it (ac_pole_hz, 3983 Hz against
2400 Hz at tt). A model that keeps the ac pole needs a slow pole-zero pair for the boost
loops. Its spacing of about 1% moves the open-loop magnitude by about 0.1 dB, which we
could not read reliably from the ac run.

The figures above are from the core before its NMOS cascodes were narrowed to 22 um. On the
narrowed core the kept form gives 2.6, 3.0, 4.1 and 3.6% (transistors 36.6, 29.2, 45.1 and
57.1 ns). The model run by hand on the same bench parameters with the ac pole instead gives
28.3, 16.2, 21.1 and 49.1%.

Parallel layout builds
----------------------

The first CI run with two planted circuit faults built both copies' layouts at once, and
one build stopped with a missing /tmp/via_stack_code_pre.py. The kit's PCell library
writes its preprocessed modules under fixed names in the temporary folder and removes them
after loading, so two KLayout runs removed each other's files. Every KLayout run of the
Makefile now has a temporary folder of its own in build/tmp.

Boost loops below the main loop
-------------------------------

The NMOS boost loop crossed at 25 to 40 MHz with the core extracted, below the main loop's
35 to 52 MHz, and left a slow part of about 1% in the step. Figures below are schematic at
tt from the boost bench, which now runs the main loop in its own amplifier beside the boost
loops, unless a corner is named.

#. The 12u/6u PMOS mirror load of cotar_auxn replaced by a cascoded 4u/0.5u mirror, biased
   by an rppd resistor in its diode leg: the NMOS loop crossed at 68 MHz, but with only 37
   degrees of margin. The main loop rose from 47.8 to 52.0 MHz, since the doublet no longer
   lowered its gain near its own crossover.
#. Node phases inside cotar_auxn put the missing margin in the pair cascodes (6u/1u, whose
   source node lagged 29 degrees at 70 MHz), in the 2 um pair and in the mirror. The
   resistor itself was not the cause. Cascodes at 0.5 um and a 0.5 um pair gave 58 degrees
   at 100 MHz, once the pair, the followers and the mirror carried twice their current.
#. cotar_auxp had its follower pole near 70 MHz (35 degrees of the loop's phase at its
   crossover) and 30 dB of gain. Four times the follower current, twice the pair current
   and a 0.3 um pair gave 107 MHz and 71 degrees. A 6u/1.5u mirror load returned the PMOS
   side's output resistance (28.0 to 30.2 Mohm at slow_hot).
#. Both loops then crossed only 1.5 to 1.9 times as high as the main loop (55 MHz at tt).
   1 pF of cap_cmim on each output inside cotar_core brought the main loop to 25 to 36 MHz,
   and the step settled in 45 ns at tt and 46 ns at fast_hot.

With the core extracted the NMOS loop crossed at 65 to 91 MHz, 2.06 to 2.64 times the main
loop, with 54.5 to 59.8 degrees. At slow_cold the two-amplifier deck lost its operating
point on the extracted core and fell back to a transient one, so its main-loop crossover
there (17.5 MHz against 35.7 MHz from the loop bench) was not valid. The boost bench now
runs one amplifier in the loop bench's phase 2 stage and measures the main loop and both
boost loops on it, which solves at every corner. There the NMOS margin was 53.2 degrees at
tt.

The NMOS compensation device went from 2u/2u to 2.5u/2.5u, and the output load from 1 pF
to 1.5 pF to keep the ratio. Extracted, at tt, slow_cold, slow_hot and fast_hot, the NMOS
loop crosses at 72, 78, 55 and 55 MHz with 56.9, 58.2, 60.1 and 61.6 degrees, the main loop
at 28.0, 29.8, 20.6 and 26.5 MHz, and the smaller ratio is 2.57, 2.60, 2.69 and 2.08. The
step settles in 53, 51, 70 and 55 ns. More follower current in cotar_auxn (1.5 times) moved
the margin at tt by under 0.1 degree, so the follower pole is not what sets it.

Model settling, pole from the ac run again
------------------------------------------

With both boost loops above twice the main loop, the 0.5 V step of the transistors is a
clean single exponential: its error halves every 4.6 ns from 10 ns after the edge down to
the 0.1% band at tt (time constant 6.7 ns). The model was switched back to the ac run's
pole (unity_hz over the DC gain) and missed the 15% row at every corner, settling 15.6 to
19.5% early (``signoff sim`` of the model bench, core extracted, at tt, slow_cold, slow_hot
and fast_hot: 19.5, 18.5, 16.3 and 15.6%).

The pole was right, but the model's feedback factor was Cf / (Cs + Cf) = 1/3. The
amplifier's input capacitance, 0.30 to 0.32 pF on each side, lowers it to 0.275, and with
it the closed loop's bandwidth from 28.7 to 23.7 MHz at tt, which matches the transistors'
6.7 ns. The ac bench now prints cin_pf, each input's capacitance to AC ground under the
differential drive at 1 MHz, and the model takes it as a parameter. The errors are now
3.6, 2.9, 0.2 and 1.5% at the same corners.

One-path CMFB
-------------

The trimmed sense pair was replaced by the plan's differential-difference pair, so that
nothing in the CMFB remembers the power-down. The pair devices need I.R of 0.3 V at
slow_cold, which puts them in weak inversion at low density (80u/0.7u in 40 um fingers,
since 10 um fingers raise the threshold by 30 mV). Each attempt below is schematic, from
private operating-point and loop decks at the four corners, with the phase margin at zero
differential output:

#. One finger of vcmfb diode (about 9 uA of standing current), mirror ratio 6, bypass zero
   at 11 to 20 MHz: 22 to 44 degrees. The diode pole sat at 14 to 20 MHz. The bypass gives
   the pair at most about 35 degrees of lead, because in weak inversion each device feeds
   about 56 fF from its gate into its drain, and the half load's own pole is near 60 MHz,
   where the four 80 um drains and sixteen mirror fingers load it.
#. Three fingers as planned, one 0.3 um copy of vb_cmfb for the standing current, ratio 6,
   zero at 8 MHz: 62 to 92 degrees with a crossover of 12 to 26 MHz, but a common-mode
   error of +23 mV at slow_cold and -41 mV at slow_hot at 0.25 V per side. The diode's share
   of the core's need is the sources plus half the tail less the fixed sinks, about 18 line
   copies less 12 master fingers, so the copies' 5 to 9% deficit against the master moves
   the need 3.6 times as much as it moves any copy of vb_cmfb. Against a single copy the
   need falls 9% from slow_cold to slow_hot. Narrower cascodes on the line's copy, tried to
   deepen its deficit, moved it the wrong way with temperature.
#. Two fingers, ratio 6, zero at 12 MHz: 50 to 71 degrees and an error of +27 to -18 mV.
   The flip diode of the reference half sat 0 to 60 mV off vcmfb, because the pair current
   varies twice as much over the corners as the need, and each millivolt costs 0.4 mV of
   common mode through the output conductance of the flip mirror and the PMOS mirrors.

The kept form has three diode fingers, a ratio of 8, the zero near 12 MHz, a 12u/2u flip
diode, and the standing current from a 0.3 um and a 1 um copy of vb_cmfb in parallel, whose
sum follows the need over temperature. Extracted core, other blocks schematic
(``signoff sim`` at commit 40331db):

========= ================== ================ ====================== =========
Corner    pm_deg, 0 / +-0.5  crossover, MHz   error, 0 / +-0.5 V, mV wake_ns
========= ================== ================ ====================== =========
tt        64.4 / 64.8        20.4 / 18.5      +13.5 / +9.6           219.6
slow_cold 72.9 / 73.8        19.1 / 15.3      +1.4 / -5.5            243.3
slow_hot  67.0 / 76.4        14.7 / 9.8       -9.1 / -11.9           282.2
fast_hot  57.4 / 61.6        19.4 / 16.9      +12.3 / +9.5           253.8
========= ================== ================ ====================== =========

Three budgets are missed:

- The crossover is 10 to 20 MHz against 30 to 60 MHz. A ratio of 10 raised it to 22 to
  30 MHz but left 43 degrees at fast_hot.
- The CMFB draws 93 uA at tt against about 60 uA. The low-frequency transconductance is
  the output mirror's current over I.R + nkT/q (about 0.4 V), and the static error needs
  about 100 uS of it.
- Mismatch. Ten fixed-seed samples give a sigma of 41 mV at tt and 51 to 55 mV at
  slow_cold, worst -111.7 mV at slow_cold and -0.25 V per side. Samples with mismatch on one
  group at a time put about 20 mV of sigma on the PMOS half loads, 10 mV on the core's own
  need, 6 mV on the flip and diode, 2 mV on the standing copies and 0.5 mV on the pair and
  its resistors. A ratio error of the half loads reaches the output multiplied by I.R +
  nkT/q, so 5 mV would need about 40 um2 in each diode, which puts the half-load pole below
  the crossover. Diodes of three 8u/0.3u fingers cut the half loads' share from 20 to
  13 mV and left 52.7 degrees at fast_hot, so they were not kept.

The figures above are on the core before its outputs got 1.5 pF each. With that load the
loop crosses at 5.6 to 10.4 MHz with 79 to 97 degrees, the wake takes 271 to 308 ns and the
error at the swing ends is -5.9 to -14.3 mV (``signoff sim`` of the cmfb, wake and swing
benches, core extracted, other blocks schematic).

Common-mode loop bench at a crossing
------------------------------------

In the crossings run at commit 7656260 the cmfb bench gave no margin at sf, 1.08 V, -40 C.
The ac run at +0.25 V per side solves its own operating point, and there ngspice's gmin and
source stepping both failed, so the loop gain never crossed 0 dB. The runs at zero and at
-0.25 V per side solved, with 92.5 and 88.8 degrees. A DC sweep of the output level before
the ac run did not help, because ngspice solves the ac run's operating point from scratch.
The case is listed on signoff/pending (crossings) and is not mended. The swing bench had
the same trouble until it became one DC sweep.

Gain at typical after the faster boost loops
--------------------------------------------

The stretch row dc_gain_typical (90 dB at tt) fell from 90.98 to 89.49 dB when the
auxiliary amplifiers were rebuilt for speed. The 12u/6u load of cotar_auxn became a
cascoded 8u/0.3u mirror and cotar_auxp got a shorter pair and a 6u/1.5u load, and each
side's output resistance at tt fell by 6 to 16% (NMOS side 39.9 to 33.8 Mohm, PMOS side
49.7 to 41.5 Mohm). The binding rows keep their margin (84.18 dB at slow_hot), and the
stretch row is listed on signoff/pending.


Common mode in mismatch
-----------------------

The one-path CMFB met its 20 mV rows on the nominal circuit, but ten fixed-seed samples per
corner at 1.08 V missed 1.0 Vpp on 14 of 40 dies (CI build of cdabb85, core extracted).
``make groups`` put 27.5 mV of the error sigma at tt (33.9 mV at slow_cold) on the PMOS half
loads and their mirrors, 12 mV on the vb_src master, 10 mV on the tail line and 8.5 mV on the
flip mirror and diode (runs/cm_groups_before.txt). The half loads ran in weak inversion at
3.2 um2, and their ratio error reaches the output multiplied by I.R + nkT/q. These attempts
came before the kept form, each on the schematic with ``signoff sim`` at one corner set:

1. Source degeneration of the plain PMOS diodes. At slow_cold the pair device on the high
   output had only 77 mV of Vds at the swing end, with the diode's Vsg at 0.46 V, so no
   degeneration fits under it.
2. Half loads closed as diodes through NMOS followers (the pair's drains then sit about
   0.3 V above the load gates), with the flip mirror degenerated too. The flip's output sits
   on the vcmfb diode node, 0.21 V at fast_hot, so its degenerated output device went into
   triode and the common mode fell by 137 mV.
3. The same with 4u/1u loads. At fast_hot the pair's source on the high output rose to
   0.676 V while its drain sat at 0.689 V, and the common mode rose by 25 mV at the swing end.
   Loads of 8u/0.5u at a lower Vsg lift the drains to 0.85 V there.
4. A diode-connected cascode above the vcmfb diode, to give a degenerated flip mirror its
   headroom. The summing node follows two NMOS thresholds and the flip node a threshold plus
   an I.R that grows with the pair current, so the mirrors' Vds parted by 0.17 V at the
   corners, and the nominal error went to +11 mV at slow_cold and -27 mV at fast_hot.
5. Followers at 5 uA. The half-load pole fell to 32 to 41 MHz and the common-mode loop kept
   48.9 degrees at fast_hot.

Kept: follower-closed loads of 8u/0.5u degenerated by 10 kohm, followers at one sink finger
(10 uA), the pair at twice its current in 80u/2u devices, the reference half mirrored twice in
PMOS and four times through a large 4 um flip mirror, which no loop signal passes, and 100 fF
bypass capacitors. G rose 1.3 to 1.7 times, not twice: the crossover must stay under a third
of the half-load pole, and the CMFB must stay within 180 uA.

Swing sweep start on a mismatch sample
--------------------------------------

With the new CMFB, one slow_cold sample of the extracted swing bench reported 0 Vpp. The
first level of each DC sweep failed gmin and source stepping, ngspice's transient fallback
left the 1 F servo unsolved, and the bench counts an unsolved level as below 66 dB. A plain
operating point of the same circuit solved. The sweep now allows 200 iterations at a point
(``option itl2=200``), and the sample gives 1.266 Vpp.

Masters of the core's lines
---------------------------

The vb_src master (one 10u/2u sink copy into a 20u/0.3u PMOS master) and the tail master
(one copy into one tail finger) hold the core's sources and tail only to about 2%, which
put 12 and 10 mV of the common-mode sigma at tt (18 and 15 mV at slow_cold) on them. A
master must mirror at the core's own finger width, L and density, so its area, and with it
the ratio error, follows its current. Attempts, schematic, 20 fixed seeds at tt / slow_cold,
supply current at tt on the circuit before the CMFB and stack changes:

1. Banks of seven, six and four single-finger copies into master fingers at the core's
   density (source, tail and CMFB lines): vb_src 6.6 / 10.0 mV, tail 5.1 / 7.4 mV, 751 uA.
   The extra gate load made vb_sink settle 35 to 40 ns later.
2. Nine, seven and three copies, and the assist device narrowed from 2 to 0.7 um, because
   a wider one overshoots vb_sink under the larger load: vb_src 5.4 / 8.6 mV, tail
   4.6 / 6.7 mV, 769 uA.
3. Ten, eight and three copies: vb_src 5.3 / 8.6 mV, tail 4.1 / 6.0 mV, 788 uA.

Kept: four, four and three copies. With the new CMFB and the wider cascodes the whole
amplifier draws about 790 uA at tt with them, so attempt 3 would break the 800 uA budget.
With 20 seeds each group's figure moves by about 16% with the draw. The standing copies in
cotar_cmfb (xsa, xsb) alone give 0.7 to 0.85% of the standing current.

Swing at slow_hot
-----------------

The nominal swing was 1.03 Vpp at slow_hot against the 1.1 Vpp target, and at ss, 105 C and
0.25 V per side the NMOS cascode sat 127 mV below its Vdsat. Attempts, core extracted:

1. NMOS cascodes from 22u to 44u/0.5u and PMOS cascodes from 120u to 240u/0.4u, with the
   auxn followers from 32u to 192u (a smaller shift leaves room under the lower cascode gate
   at fs, 105 C), the auxn pair at 4u/0.5u and a faster auxp for the wider gate: swing
   1.27 / 1.38 / 1.11 / 1.145 Vpp at tt / slow_cold / slow_hot / fast_hot, but the NMOS
   boost margin fell to 52.7 degrees at tt and the boost ratio to 2.03 at fast_hot. Wider
   cascodes (55u, 66u) gained more swing but lost gain at fast_hot and fs.
2. The auxn mirror resistor and the cascode gates put a pole near the boost crossover. A
   6u/3u PMOS accumulation capacitor (about 45 fF) across the resistor, and the auxn tail
   at 12u/1u so that its current holds at 105 C, bring the NMOS margin to 57 degrees and
   the ratio to 2.11 at fast_hot.

Model defaults
--------------

The model's default parameters were estimates from before the first transistor run (90.9
dB, 4 kHz, 70 V/us, 330 ns, 486 uA, 0.4 uA, 0.3 pF) and matched no corner. The model bench
and ``make burst`` passed every parameter, so no row looked at them, and a chip-level
simulation that overrode none got a model that settled about twice as fast as the
amplifier. The model bench now also runs the model's step with no parameter passed, and the
model_defaults row holds it within 15% of the transistors' step at tt. On the old defaults
it settled in 31.86 ns against 58.32 ns, 45.4% early (``signoff sim`` of the model bench at
tt, core extracted).

Fix: the defaults are the model bench's tt column (91.0731 dB, 2203.11 Hz, 47.6685 V/us,
253.297 ns, 786.045 uA, 0.00650052 uA, 0.329616 pF), so the bare model is the typical
amplifier. It now settles in 56.66 ns, 2.84% early, the same as the model_settling row at
tt. ``make burst`` runs the model on these defaults.
