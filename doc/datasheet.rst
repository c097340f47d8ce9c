Cotar datasheet
===============

Cotar is a fully differential, gain-boosted folded-cascode OTA for the switched-capacitor
input stage of a microcontroller ADC, on IHP SG13G2 with sg13_lv devices and cap_cmim
capacitors. It runs from 1.08 to 1.32 V over -40 to 105 C, gives at least 80 dB of DC gain
at every corner, and wakes from power-down to a settled output in the time given below.
A PMOS input pair folds into NMOS sinks. Every cascode is a regulated cascode in the
wide-output-swing form, with a source follower in weak inversion between the cascode's
source and its auxiliary amplifier, so that each current source can sit near its
saturation voltage. A differential-difference pair of degenerated devices compares the
outputs with vcmo and sets the output common mode, through degenerated half loads that
match to about 1% on every die. An enable block parks the outputs and holds the
cascodes off until the bias is ready, so a sample held on the stage survives the wake.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V. The sleep_current row counts the vdd pin alone
   * - inp, inn
     - input
     - input pair gates, common mode 0.25 V
   * - outp, outn
     - output
     - outp - outn follows +A (inp - inn)
   * - vcmo
     - input
     - output common mode, 0.54 V from the ADC's reference. In power-down it still
       supplies the leakage of the parked outputs
   * - iref
     - input
     - 10 uA into the pin from a reference mirror. In power-down it is cut off inside
       Cotar and takes the cut-off device's leakage
   * - en
     - input
     - high enables the amplifier, low powers it down

Operating point
---------------

The amplifier is specified in a gain-of-2 stage per side with 1 pF of sampling
capacitance (Cs), 0.5 pF of feedback capacitance (Cf) and 1 pF of load, all cap_cmim, at a
conversion rate of 2.5 MS/s (400 ns per conversion).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - input common mode (vcmi)
     - 0.25 V
     - the PMOS pair's source sits near 0.85 V at slow_cold, which leaves the tail 0.2 V
       at 1.08 V
   * - output common mode (vcmo)
     - 0.54 V
     - the middle of the range between the NMOS stack (regulated drain plus cascode) and
       the PMOS stack, so both output ends keep the same margin at 1.08 V
   * - output range of each side
     - 0.25 to 0.815 V
     - 0.275 V either way about the common mode at the swing ends, which dips a few mV
       toward the NMOS end. That is 1.1 Vpp nominal, so every mismatch sample keeps the
       1.0 Vpp row
   * - feedback factor
     - 0.275
     - Cf / (Cf + Cs + Cin), with 0.30 to 0.32 pF of input capacitance
   * - output load inside the amplifier
     - 1.5 pF each side
     - cap_cmim on outp and outn, which holds the main loop near 21 MHz at tt so that both
       boost loops cross at least twice as high
   * - reference current
     - 10 uA
     - the bias generator copies it to 160 uA of tail, 180 uA per sink and 100 uA per
       source
   * - phase-2 switches
     - at slow_cold, at most 1.94 kohm on each Cf over 0.3 to 0.8 V and 1.02 kohm across
       the Cs bottom plates at vcmi
     - the on-resistances of the stage bench's own switches (runs/stage_ron.txt,
       ``make ron``, schematic), with which the function rows are met

The stage resets Cf and shorts the outputs in phase 1 while Cs samples the input, and
closes Cf around the amplifier in phase 2. The top plates (summing nodes) are released one
clock before the bottom plates, and the phases never overlap, as the sequencer below makes
them.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - cotar_bias
     - self-biased wide-swing masters for the NMOS and PMOS lines, banks of single-finger
       sink copies into master fingers at the core's density for the source, tail and CMFB
       lines, replicas that set vref_n and vref_p, reference cut-off, wake assist into the
       NMOS master
   * - cotar_core
     - PMOS input pair (160u/0.3u each, weak inversion), NMOS sinks with a fixed part and a
       CMFB share, NMOS and PMOS regulated cascodes, PMOS sources, four auxiliary
       amplifiers, an rsil link in each cascode gate wire
   * - cotar_auxn, cotar_auxp
     - matched followers in weak inversion on the cascode source and on the reference,
       into a differential pair (cascoded on the NMOS side) whose output drives the
       cascode gate
   * - cotar_cmfb
     - differential-difference pair of four degenerated devices, each half into a
       degenerated PMOS load closed as a diode through an NMOS follower, the output half
       mirrored eight times and the reference half eight times through a flip mirror, their
       difference into the vcmfb diode on a standing current from vb_cmfb
   * - cotar_enable
     - pin buffer, bias-line clamps, sources-ready detector, output park at vcmo, wake
       assist pulse

In power-down every bias line is clamped, both cascodes of each side are held off through
the auxiliary amplifiers' clamps, and the outputs are parked at vcmo. When en rises, the
assist pulse speeds the master that every line follows, a copy of one source finger tells
when the sources carry their current, the NMOS cascodes are released and 20 to 40 ns later
the PMOS cascodes and the park. The CMFB holds no state, so the common mode settles with
its loop's own time constant.

Performance
-----------

Every figure in this section comes from one run of ``.ci/run`` on a clean clone at commit
90d12db, at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives),
slow_hot (ss, 1.08 V, 105 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs passives).
cotar_core, with its four auxiliary amplifiers, is extracted from its drawn layout
(capacitance only), and cotar_bias, cotar_cmfb and cotar_enable are schematics with
estimated wire loads, so a transistor figure is labelled "core extracted". The model row
compares the model with the transistors at the same corner, and the logic and flow rows
come from the RTL and the routed sequencer. The swing row is judged at 1.08 V at every
corner. The table is written by ``python3 scripts/datasheet_table.py`` from that run's
values (build/signoff/cotar/spec/values.csv). Every row is met, the two stretch rows too.
The three mismatch rows of the swing bench are described under Common mode in mismatch.
The step and loop benches place Cs and Cf on the amplifier without switches, so the
settling and the phase margin leave out the switches' resistance. The phase margin comes
from a voltage and a current injected at the amplifier inputs and combined as in
Middlebrook's double injection, which holds for the amplifier's finite input impedance.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (where)
     - Best (where)
     - Label
     - Status
   * - dc_gain
     - at least 80 dB
     - 85.35 dB (slow_hot)
     - 91.41 dB (slow_cold)
     - cotar_core extracted
     - met
   * - phase_margin
     - at least 55 deg
     - 85.37 deg (fast_hot)
     - 86.53 deg (slow_hot)
     - cotar_core extracted
     - met
   * - settling
     - at most 150 ns
     - 76.02 ns (slow_hot)
     - 55.07 ns (slow_cold)
     - cotar_core extracted
     - met
   * - output_swing
     - at least 1 Vpp
     - 1.11 Vpp (slow_hot vdd=1.08)
     - 1.383 Vpp (slow_cold vdd=1.08)
     - cotar_core extracted
     - met
   * - wake
     - at most 400 ns
     - 276.2 ns (slow_hot)
     - 235.2 ns (fast_hot)
     - cotar_core extracted
     - met
   * - supply_current
     - at most 1000 uA
     - 786 uA (tt)
     - 786 uA (tt)
     - cotar_core extracted
     - met
   * - sleep_current
     - at most 1 uA
     - 0.8284 uA (fast_hot)
     - 0.8284 uA (fast_hot)
     - cotar_core extracted
     - met
   * - offset_sigma
     - at most 2 mV
     - 0.7833 mV (tt, sigma of 30 samples)
     - 0.7833 mV (tt, sigma of 30 samples)
     - cotar_core extracted
     - met (stretch)
   * - dc_gain_typical
     - at least 90 dB
     - 91.07 dB (tt)
     - 91.07 dB (tt)
     - cotar_core extracted
     - met (stretch)
   * - dc_gain_mismatch
     - at least 80 dB
     - 85.06 dB (slow_hot sample 3)
     - 91.76 dB (slow_cold sample 5)
     - cotar_core extracted
     - met
   * - function_typical
     - at most 0.1 % of 1 V
     - 0.01594 % of 1 V (tt)
     - 0.01594 % of 1 V (tt)
     - cotar_core extracted
     - met
   * - function
     - at most 0.1 % of 1 V
     - 0.02164 % of 1 V (fast_hot)
     - 0.01537 % of 1 V (slow_cold)
     - cotar_core extracted
     - met
   * - boost_n_stability
     - at least 50 deg
     - 57.07 deg (tt)
     - 61.21 deg (fast_hot)
     - cotar_core extracted
     - met
   * - boost_p_stability
     - at least 50 deg
     - 59.91 deg (slow_cold)
     - 63.14 deg (slow_hot)
     - cotar_core extracted
     - met
   * - cmfb_stability
     - at least 50 deg
     - 63.62 deg (fast_hot)
     - 79.49 deg (slow_cold)
     - cotar_core extracted
     - met
   * - startup
     - at most 1000 ns
     - 110.1 ns (slow_hot)
     - 84.43 ns (tt)
     - cotar_core extracted
     - met
   * - model_settling
     - at most 15 %
     - 2.845 % (tt)
     - 0.5395 % (fast_hot)
     - model against core extracted
     - met
   * - logic_bench
     - at most 0
     - 0 (one run)
     - 0 (one run)
     - RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     - 0 (one run)
     - 0 (one run)
     - RTL in Icarus
     - met
   * - flow_setup_slow
     - at least 0 ns
     - 1.152 ns (one run)
     - 1.152 ns (one run)
     - routed netlist
     - met
   * - flow_hold_slow
     - at least 0 ns
     - 0.413 ns (one run)
     - 0.413 ns (one run)
     - routed netlist
     - met
   * - flow_setup_fast
     - at least 0 ns
     - 2.704 ns (one run)
     - 2.704 ns (one run)
     - routed netlist
     - met
   * - flow_hold_fast
     - at least 0 ns
     - 0.149 ns (one run)
     - 0.149 ns (one run)
     - routed netlist
     - met
   * - flow_routing
     - at most 0
     - 0 (one run)
     - 0 (one run)
     - routed netlist
     - met
   * - wake_held_sample
     - at most 0.1 %
     - 0.05951 % (fast_hot)
     - 0.04976 % (slow_cold)
     - cotar_core extracted
     - met
   * - boost_ratio
     - at least 2
     - 2.243 (fast_hot)
     - 2.855 (slow_hot)
     - cotar_core extracted
     - met
   * - cm_error_high
     - -20 to 20 mV
     - -16.13 mV (slow_cold vdd=1.08)
     - -4.27 mV (fast_hot vdd=1.08)
     - cotar_core extracted
     - met
   * - cm_error_low
     - -20 to 20 mV
     - -16.13 mV (slow_cold vdd=1.08)
     - -4.27 mV (fast_hot vdd=1.08)
     - cotar_core extracted
     - met
   * - output_swing_mismatch
     - at least 1 Vpp
     - 1.071 Vpp (slow_hot vdd=1.08 sample 10)
     - 1.386 Vpp (slow_cold vdd=1.08 sample 9)
     - cotar_core extracted
     - met
   * - cm_error_high_sigma
     - at most 10 mV
     - 8.418 mV (slow_cold vdd=1.08, sigma of 10 samples)
     - 8.418 mV (slow_cold vdd=1.08, sigma of 10 samples)
     - cotar_core extracted
     - met
   * - cm_error_low_sigma
     - at most 10 mV
     - 8.388 mV (slow_cold vdd=1.08, sigma of 10 samples)
     - 8.388 mV (slow_cold vdd=1.08, sigma of 10 samples)
     - cotar_core extracted
     - met
   * - model_defaults
     - at most 15 %
     - 2.845 % (tt)
     - 2.845 % (tt)
     - model against core extracted
     - met

sleep_current counts the vdd pin alone. In power-down, vcmo still supplies the leakage of
the parked outputs, and iref that of the cut-off device. Both come on top of sleep_current
and are largest at fast_hot.

The same run judged ``signoff/cotar_core.toml``, the drawn core alone at tt, slow_cold and
fast_hot, with DRC clean, LVS matched and SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row of the drawn core
     - Limit
     - Figure
     - Label
   * - boost_n_margin
     - at least 50 deg
     - 57.1 deg (tt), 61.2 deg best
     - extracted
   * - latchup_tie_distance (LU.b)
     - at most 20 um
     - 16.8 um
     - drawn GDS
   * - wide_metal_spacing
     - at least 0 um
     - 0.16 um
     - drawn GDS

The benches print more figures beside the rows. These are from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - output resistance, NMOS side (Mohm)
     - 38.0
     - 52.9
     - 23.7
     - 20.6
   * - output resistance, PMOS side (Mohm)
     - 54.2
     - 32.2
     - 35.9
     - 47.7
   * - main loop crossover, loop bench (MHz)
     - 21.0
     - 22.8
     - 16.0
     - 19.5
   * - main loop crossover, boost bench (MHz)
     - 25.8
     - 27.6
     - 19.1
     - 24.2
   * - NMOS boost loop crossover (MHz)
     - 66.9
     - 70.7
     - 54.5
     - 54.4
   * - PMOS boost loop crossover (MHz)
     - 79.5
     - 94.0
     - 63.0
     - 66.4
   * - fold-node pole over the NMOS boost crossover
     - 8.9
     - 10.0
     - 8.5
     - 8.5
   * - CMFB transconductance G per side (uS)
     - 235.1
     - 227.6
     - 195.5
     - 222.8
   * - CMFB half-load pole (MHz)
     - 44.7
     - 43.2
     - 35.6
     - 44.3
   * - common-mode loop crossover at zero output (MHz)
     - 12.5
     - 12.0
     - 9.2
     - 11.4
   * - input capacitance of each input (pF)
     - 0.330
     - 0.332
     - 0.311
     - 0.328
   * - slew rate of the differential output (V/us)
     - 47.7
     - 42.0
     - 40.5
     - 51.9
   * - enabled supply current (uA)
     - 786.0
     - 718.0
     - 755.3
     - 861.4
   * - sources ready after en (ns)
     - 42.5
     - 56.9
     - 55.6
     - 33.0
   * - lowest summing node during the wake (V)
     - 0.107
     - 0.134
     - 0.087
     - 0.032
   * - largest phase-edge excursion in the function bench (V)
     - 0.022
     - 0.014
     - 0.018
     - 0.030
   * - common-mode error at the swing ends (mV)
     - -5.1
     - -16.1
     - -8.3
     - -4.3

The slew rate is the model bench's (steepest 1 ns of a 0.9 V step in the stage), and the
enabled supply current at corners other than tt comes from the same bench's supply deck. At
tt the CMFB draws 168.9 uA of it and cotar_bias 118.1 uA. The boost bench breaks the main
loop with a voltage alone, which reads its crossover about a fifth high, so the boost_ratio
row, which divides each boost crossover by it, is conservative.

Known limits:

- At the range crossings outside the four corners (runs/crossings.txt, make crossings at
  commit 84c1dba, core extracted, no mismatch) the gain is at least 82.9 dB, the wake at
  most 269.8 ns, the CMFB margin at least 55.9 degrees and the swing at least 1.1 Vpp. Two
  project rows are missed there. At ss with bcs passives, 1.08 V, 105 C the common mode
  sits 23.5 mV low at the swing ends (16.6 mV at zero output), because the level shift
  still carries iref through an rppd (finding N4 of the design review) and the core's need
  for CMFB current moves with it. At ff, 1.08 V, 105 C the held sample comes back 0.113%
  off, with a summing node 85 mV below ground at the release.
- The held sample comes back within 0.1% of twice the held input at every corner, but not
  within 0.05%.
- The wake is under 400 ns everywhere but over the 250 ns target at three corners.

Common mode in mismatch
-----------------------

An output common-mode error moves both outputs toward one end of the stack, so the output
nearer that end reaches its limit sooner, and each millivolt of error costs 3 to 4 mV of
differential swing. Two project rows therefore hold the swing bench on ten fixed-seed
mismatch samples at every corner at 1.08 V: the swing of every sample (at least 1.0 Vpp)
and the sigma of the common-mode error at each swing end (at most 10 mV). The nominal
circuit is drawn for 1.1 Vpp at every corner, with the dip of the common mode at the swing
ends counted.

.. list-table:: Swing bench at 1.08 V, ten fixed-seed samples, same run as the performance table
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - nominal swing (Vpp)
     - 1.278
     - 1.383
     - 1.110
     - 1.145
   * - swing of the worst sample (Vpp)
     - 1.263 (sample 10)
     - 1.346 (sample 10)
     - 1.071 (sample 10)
     - 1.119 (sample 10)
   * - nominal common-mode error at the swing ends (mV)
     - -5.1
     - -16.1
     - -8.3
     - -4.3
   * - sigma of the error, upper / lower end (mV)
     - 6.55 / 6.62
     - 8.42 / 8.39
     - 6.65 / 6.70
     - 6.45 / 6.52
   * - error of the samples, least to greatest (mV)
     - -17.6 to 1.9
     - -30.7 to -4.8
     - -19.8 to 0.2
     - -15.8 to 4.6

Before this work the same bench gave a sigma of 33.8 to 47.7 mV, and 14 of the 40 samples
missed 1.0 Vpp (the clean-clone build of cdabb85). With ten samples a sigma is known to
about 25%, and the seeds are the same in every run.

The error comes from seven groups of devices. ``make groups`` applies mismatch to one group
at a time (mm_ok=0 on every other kit device, the bench's included) and gives the sample
standard deviation of the error at the upper swing end over 30 fixed-seed samples at 1.08 V,
every block schematic. The table before the redesign is runs/cm_groups_before.txt (the
circuit of cdabb85), and after it runs/cm_groups.txt (commit 84c1dba). The half loads'
group now includes their resistors and followers, and the flip group its larger mirror.

.. list-table::
   :header-rows: 1

   * - Group
     - Before, tt / slow_cold (mV)
     - After, tt / slow_cold (mV)
   * - DDA half loads and their mirrors
     - 27.54 / 33.90
     - 4.86 / 5.10
   * - vb_src master and its copy
     - 12.02 / 18.34
     - 4.57 / 6.54
   * - tail line
     - 9.82 / 14.53
     - 2.65 / 3.52
   * - flip mirror and vcmfb diode
     - 8.51 / 10.67
     - 3.62 / 4.40
   * - standing current (vb_cmfb line and its copies)
     - 5.92 / 9.34
     - 2.34 / 3.36
   * - cotar_core
     - 4.68 / 6.90
     - 2.82 / 3.72
   * - cotar_auxn
     - 4.93 / 7.48
     - 1.56 / 1.88
   * - cotar_auxp
     - 1.54 / 2.60
     - 0.99 / 1.53
   * - DDA pair devices and source resistors
     - 1.26 / 1.32
     - 0.75 / 0.78
   * - every other device
     - 1.17 / 1.92
     - 0.70 / 1.07
   * - all devices
     - 25.63 / 34.27
     - 6.90 / 9.05

Three changes made the difference:

- The DDA's half loads are degenerated by 65 to 110 mV and closed as diodes through NMOS
  followers, so the pair's drains sit 0.8 to 0.9 V up, out of the degeneration's way, and
  the follower isolates the mirror gates from the half-load pole. The pair runs at twice
  its current in devices of twice the area, and the reference half's gain sits in a large
  4 um flip mirror, which no loop signal passes.
- The CMFB's DC transconductance G rose 1.3 to 1.7 times, which divides every current error
  of the core. It is limited by the half-load pole, which must stay three times above the
  common-mode crossover, and by the CMFB's 180 uA.
- The masters of the source, tail and CMFB lines each take a bank of single-finger sink
  copies (four, four and three) into master fingers at the core's own finger width, L and
  density. Their shares would halve again with four times the copies, which the 800 uA
  supply budget does not leave room for.

.. list-table:: Common-mode loop, cmfb bench, same run as the performance table
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - G per side (uS)
     - 235.1
     - 227.6
     - 195.5
     - 222.8
   * - half-load pole (MHz)
     - 44.7
     - 43.2
     - 35.6
     - 44.3
   * - crossover, least to greatest of 0 and +-0.25 V per side (MHz)
     - 11.9 to 12.5
     - 10.9 to 12.0
     - 8.4 to 9.2
     - 10.9 to 11.4
   * - phase margin, least (deg)
     - 70.3
     - 77.3
     - 71.5
     - 63.6

G is measured as the common-mode current that one ampere pushed into each output needs to
move the common mode by one volt, with the loop closed. The half-load pole is the
bandwidth of the output half's mirrored current for a current injected at the pair's
drains, with the sink gates held. The same bench on the circuit before this work gave G of
129 to 175 uS, on the schematic.

Curves
------

All curves are from the same run, core extracted.

.. figure:: open_loop.png

   Open-loop gain (solid) and phase (dashed) in the stage's phase 2 load, at tt and
   slow_hot.

.. figure:: step.png

   The 0.5 V differential step in phase 2 at each corner, with time counted from the step.

.. figure:: wake.png

   Wake from power-down with 0.25 V held on the stage, with time counted from en.

.. figure:: swing.png

   Incremental gain against the differential output level at 1.08 V. Each curve ends at
   the first level below 66 dB or without a solved operating point.

.. figure:: function.png

   Six conversions after a wake at tt, with the sequencer co-simulated.

Noise
-----

ngspice has no periodic noise analysis, so the output noise of phase 2 is a continuous-time
estimate. benches/noise.spice holds the stage in phase 2 with noiseless bench servos and
integrates the differential output noise from 1 kHz to 10 GHz. It places Cs and Cf on the
amplifier without switches, so the switches' noise and resistance are left out.

.. list-table:: Output noise in phase 2 (signoff sim of benches/noise.spice at commit 2afb944, core extracted)
   :header-rows: 1

   * - Corner
     - output_noise_uv (rms, differential)
     - ktc_output_uv
   * - tt
     - 253
     - 129
   * - slow_cold
     - 206
     - 113
   * - slow_hot
     - 271
     - 145
   * - fast_hot
     - 332
     - 145

The sampled kT/C noise of the two Cs pairs, referred to the output, is printed beside it
(ktc_output_uv). The amplifier's noise in phase 2 is about twice as large, because it
reaches the output with the noise gain of 1/beta, about 3.6, over the closed-loop
bandwidth. No breakdown by device was run. It is the figure to budget in the ADC.

Model
-----

model/cotar_model.sv is a real-number model of the amplifier in its gain-of-2 stage for
chip-level simulation. While amplify is high the differential output moves toward
2 vin / (1 + 1/(A beta)), where vin is the input held at the fall of sample and
beta = Cf / (Cs + Cf + Cin), with the time constant 1 / (2 pi f_p (1 + A beta)) and never
faster than the slew limit. While sample alone is high the outputs are shorted, and until
wake_ns after en rises they stay parked. The supply current is supply_ua when enabled and
sleep_ua (the vdd pin alone) in power-down. The model has no switch resistance.

The model's defaults are the tt column of the model bench below, so the bare model is the
typical amplifier, and a simulation at another corner passes that corner's column.

The model bench takes every parameter from the transistors at the corner it runs at, with
the core extracted, and compares the settling of the step bench's 0.5 V step with the
model's own step. At tt it also runs the bare model's step, which the model_defaults row
holds to the same 15%. The step bench has no switches either, so a stage's switches slow
the transistors' settling beyond the model's. The pole is the ac run's, unity_hz over the
DC gain, and Cin is the amplifier's input capacitance on each side, which the ac run prints
at 1 MHz. Both boost loops cross at least twice as high as the main loop, so the step has
no slow part that the open-loop gain-bandwidth misses (findings M1 and P6 of the design
review).

.. list-table:: Model bench, same run as the performance table
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - gain_db
     - 91.07
     - 91.41
     - 85.35
     - 86.05
   * - pole_hz
     - 2203
     - 2260
     - 3164
     - 3634
   * - cin_pf
     - 0.330
     - 0.332
     - 0.311
     - 0.328
   * - slew_v_per_us
     - 47.7
     - 42.0
     - 40.5
     - 51.9
   * - wake_ns
     - 253.3
     - 256.1
     - 276.2
     - 235.2
   * - supply_ua
     - 786.0
     - 718.0
     - 755.3
     - 861.4
   * - sleep_ua
     - 0.0065
     - 0.0004
     - 0.064
     - 0.828
   * - transistor step settling (ns)
     - 58.32
     - 55.07
     - 76.02
     - 61.11
   * - model step settling (ns)
     - 56.66
     - 53.94
     - 75.08
     - 60.78
   * - settle_error_pct
     - 2.85
     - 2.04
     - 1.24
     - 0.54

``make burst`` runs 200 conversions on the model in 20 bursts of 10, one burst every 20 us,
driven by the sequencer with a wake count of 80 clocks, on the model's defaults.
runs/burst.txt records its command and those parameters. It gives a worst error of 0.0049%
of 1 V against twice the held input, a mean supply current of 172.9 uA over the duty cycle
and 400 us of simulated time (model).

Sequencer
---------

rtl/cotar_seq.sv runs the stage for the ADC from a 200 MHz clock. On start it raises en,
waits a programmable number of clocks for the wake, runs a burst of conversions and powers
the amplifier down again. Its outputs come straight from registers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 200 MHz
   * - rst
     - input
     - synchronous reset, active high
   * - start
     - input
     - starts a burst when the sequencer is idle, ignored while busy
   * - wake_count[7:0]
     - input
     - clocks from en to the first phase 1, at least one
   * - burst_length[7:0]
     - input
     - conversions in a burst, zero is read as one
   * - en
     - output
     - amplifier enable
   * - sample_top
     - output
     - phase 1 on the summing-node switches (top plates)
   * - sample_bottom
     - output
     - phase 1 on the input, Cf reset and output short switches (bottom plates)
   * - amplify
     - output
     - phase 2
   * - done
     - output
     - one clock at the end of each phase 2, when the output is valid
   * - busy
     - output
     - high from start until en falls

.. list-table:: Conversion timing, in clocks of 5 ns
   :header-rows: 1

   * - Interval
     - Clocks
   * - sample_bottom high (phase 1)
     - 35
   * - sample_top falls before sample_bottom
     - 1
   * - gap before and after phase 2
     - 3
   * - amplify high (phase 2)
     - 39
   * - one conversion
     - 80

The flow bench (scripts/flow.tcl) takes the sequencer through the kit's stock OpenROAD flow
and times the routed netlist with OpenSTA, one Liberty corner at a time, with a 5% derate
(early 0.95, late 1.05). The flow's own LVS step fails as installed and is left out. In the
same run it gave 276 cells (3,820 um2) after synthesis and:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner (1.08 V, 125 C)
     - Fast corner (1.32 V, -40 C)
   * - worst setup slack
     - 1.152 ns
     - 2.704 ns
   * - worst hold slack
     - 0.413 ns
     - 0.149 ns
   * - least non-overlap of the phase outputs
     - 14.88 ns
     - 14.96 ns

No violation is left after detailed routing. The logic bench checks the sequencer alone
and with the model (no failed check), and the reset test in Icarus sees no unknown output
after reset.

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Source
   * - cotar_core with its four auxiliary amplifiers
     - 182.52 um x 173.24 um
     - 31,619 um2
     - drawn GDS (layout/cotar_core.py)
   * - cotar_bias, cotar_cmfb, cotar_enable
     - not drawn
     -
     - schematic

.. figure:: cotar_core.png

   The drawn core with its four auxiliary amplifiers.

Changes from the published circuit
----------------------------------

The regulated cascode of Sackinger and Guggenbuhl raises the output resistance of a
cascode by the gain A of an auxiliary amplifier that holds the current source's drain
still:

.. math::

   R_{out} \approx g_{m,c}\, r_{o,c}\, r_{o,s}\, (1 + A)

where c is the cascode and s the current source. In its plain form the auxiliary amplifier
is one common-source device whose gate is the source's drain, so that drain sits at a full
Vgs of that device, 0.4 V or more, far above the source's saturation voltage. The
wide-output-swing form that we start from (Dikshit and Harijan, Design and Analysis of Low
Power Low Voltage Regulated Cascode Current Mirror, section on the wide output swing
regulated cascode current mirror) puts a PMOS source follower in weak inversion between
that drain and the amplifier, so the drain sits at

.. math::

   V_{DS,s} = V_{GS,a} - V_{SG,f}

with a the amplifier device and f the follower. That circuit is a single mirror at 1 V in a
0.18 um process with a threshold of 0.44 V. Cotar uses it for both loads of a fully
differential folded cascode on SG13G2, and four things change.

Supply and stack
  Each output swings 0.275 V either way about vcmo at 1.08 V, with a source, a PMOS cascode,
  an NMOS cascode and a sink in the stack. The output's range is

  .. math::

     V_{ref,n} + V_{DSsat,cn} \le V_{out} \le V_{DD} - V_{ref,p} - V_{SDsat,cp}

  and with the regulated drains at about 4.5 kT/q and each cascode at about 4 kT/q, the
  window at 105 C (kT/q = 32.5 mV) is 1.08 - 2 x (0.15 + 0.13) = 0.52 V a side, short of
  the 0.55 V that 1.1 Vpp needs. At the swing ends the cascodes therefore run below their
  nominal saturation voltage, and they are drawn wide (44 um NMOS, 240 um PMOS) so that
  their gm/gds keeps the incremental gain above 66 dB there. The published mirror has a
  single stack and a whole supply for it. Every device of the stack therefore runs in or near weak inversion, and
  the drains are regulated to a voltage that follows kT/q, not to a fixed shift.

Threshold and the reverse short-channel effect
  In SG13G2 the NMOS threshold falls from about 0.5 V at 0.13 um to about 0.2 V at 10 um.
  A shift of V_GS,a - V_SG,f is then set by the two lengths as much as by the currents, and
  it moves with the NMOS and PMOS corners independently (fs against sf). The auxiliary
  input is therefore a differential pair, not a single device. One input takes the cascode
  source through a follower, the other takes a reference through a matched follower, so
  the shifts cancel and

  .. math::

     V_{DS,s} = V_{ref,n}

  The lengths now only set the pair's own headroom. Its tail sits at
  V_ref,n + V_SG,f - V_GS,a, so the followers are short (0.13 um, high threshold, in their
  own wells with no body effect) and the pair is long (2 um, low threshold). The pair,
  its cascode and its tail must fit under the cascode gate, which is the amplifier's
  output at V_ref,n + V_GS,cn. With a fast NMOS at 105 C and 1.08 V that gate is only
  about 0.48 V, which limits how wide the NMOS cascodes can be. The auxn followers are
  drawn wide (192 um) for a small shift, which leaves room under that gate for the 44 um
  cascodes (Design failures, sections "Gain at fs, 1.08 V, 105 C" and "Swing at
  slow_hot").

Follower current set by the boost loop's pole
  In the mirror the follower can run at nanoamps. Here it sits inside the boost loop, whose
  crossover f_b must lie above the main loop's (Bult and Geelen), so the follower's pole on
  the pair's gate must lie about five times higher:

  .. math::

     \frac{g_{m,f}}{2 \pi C_{g,a}} \ge 5 f_b, \qquad
     g_{m,f} = \frac{I_f}{n\,U_T}
     \;\Rightarrow\;
     I_f \ge 2 \pi \cdot 5 f_b \, C_{g,a}\, n\, U_T

  With f_b = 55 MHz (slow_hot), C_g,a of about 35 fF (the 4u/0.5u pair device and its
  wiring), n = 1.3 and U_T = 32.5 mV at 105 C, I_f must be at least 2.6 uA. The followers
  run at about 9 uA, because the same budget holds at the crossings and the follower's own
  junctions add to C_g,a. The main loop is held near 21 MHz at tt by 1.5 pF on each output,
  so that f_b can be twice as high.

Replica reference
  Over -40 to 105 C, V_GS(n) - V_SG(p) drifts by about 45 mV, while the sinks' saturation
  voltage moves from 121 mV to 185 mV. A fixed shift would push the sinks into triode at one
  end or waste the swing at the other. cotar_bias makes vref_n from a replica sink at the
  sinks' own current density, under a cascode at an eighth of its density, which adds
  n kT/q ln 8 (about 70 mV at 27 C), so vref_n rises with temperature as the saturation
  voltage does. vref_p is its mirror image from vdd.
