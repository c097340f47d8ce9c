# Cotar

Cotar is a fully differential, gain-boosted folded-cascode OTA for the switched-capacitor
input stage of a microcontroller ADC. It is built on IHP SG13G2 with the thin-oxide
sg13_lv devices, for a 1.2 V supply (1.08 to 1.32 V) and -40 to 105 C. The amplifier
sleeps between conversion bursts, so it has an enable pin and wakes to a settled output
within 400 ns.

Every cascode of the core is a regulated cascode in the wide-output-swing form. A
subthreshold-biased source follower shifts each cascode source (a PMOS follower on the
NMOS cascodes, an NMOS follower on the PMOS cascodes) before it reaches the auxiliary
amplifier's input pair, so the current source under the cascode can sit near its
saturation voltage. The regulated node is held to a reference (vref_n, vref_p) that the
bias generator takes from a replica at the sinks' and sources' own current density.

## Block diagram

```
 en ──► cotar_enable ──► on, off, assist_b, ready_b, ready_p ──► clamps, switches, output park
 iref ─► cotar_bias ──► vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp vb_cmfb
                              │
 inp ─┐                       ▼
      ├─► cotar_core: PMOS pair, NMOS sinks, NMOS and PMOS regulated cascodes ─┬─► outp
 inn ─┘      ├─ cotar_auxn ×2   PMOS followers + cascoded NMOS pair            └─► outn, 1.5 pF each
             └─ cotar_auxp ×2   NMOS followers + PMOS pair
 outp, outn, vcmo ─► cotar_cmfb (differential-difference pair, follower-closed half loads) ─► vcmfb (diode node) ─► share of the NMOS sinks
```

| Block | File | Contents |
|---|---|---|
| cotar | cells/cotar.spice | top level, wiring only |
| cotar_bias | cells/cotar_bias.spice | self-biased wide-swing masters, banks of sink copies into master fingers at the core's density for the source, tail and CMFB lines, replicas for vref_n and vref_p, reference cut-off, wake assist into the NMOS master |
| cotar_core | cells/cotar_core.spice | PMOS input pair, NMOS sinks (fixed part and CMFB share), regulated cascodes with rsil gate links, PMOS sources |
| cotar_auxn | cells/cotar_auxn.spice | auxiliary amplifier on an NMOS cascode: PMOS followers, cascoded NMOS pair, cascoded short-L PMOS mirror |
| cotar_auxp | cells/cotar_auxp.spice | auxiliary amplifier on a PMOS cascode: NMOS followers, PMOS pair, NMOS mirror |
| cotar_cmfb | cells/cotar_cmfb.spice | differential-difference pair of four degenerated devices, each half into a degenerated PMOS load closed as a diode through an NMOS follower, the mirrored difference into the vcmfb diode on a standing current from vb_cmfb |
| cotar_enable | cells/cotar_enable.spice | pin buffer, bias-line clamps, sources-ready detector, output park at vcmo, wake-assist pulse |
| cotar_seq | rtl/cotar_seq.sv | burst sequencer: enable, wake count, non-overlapping phases with the top plates released first, power-down |
| cotar_model | model/cotar_model.sv | real-number model of the amplifier in its gain-of-2 stage |

cotar_core is drawn with its four auxiliary amplifiers as one cell by layout/cotar_core.py,
which places the kit's PCells and takes every size from the three netlists. The other blocks
are schematic, with estimated wire loads.

## Wake sequence

In power-down every bias line is clamped, both cascodes of each side are held off through
the auxiliary amplifiers' clamps, and the outputs are parked at vcmo, so the stage's held
sample keeps its charge. When en rises:

- The assist pulse adds several times iref into the master that sets vb_sink for about
  50 ns. Every other bias line is pulled by a copy gated by vb_sink, so they follow it.
- A copy of one source finger is compared with 70% of its current in a sink copy. Once the
  sources carry their current, ready_b falls and releases the NMOS cascodes.
- ready_p follows 20 to 40 ns later and releases the PMOS cascodes and the output park. The
  auxiliary amplifier on the PMOS cascodes slews faster, and released together with the NMOS
  side it drives the outputs to the upper rail.
- The CMFB holds no state. Its reference gates and its standing current come up with the bias
  lines, and the common mode settles with the loop's own time constant once the park lets go.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V. The sleep_current row counts the vdd pin alone |
| inp, inn | input | input pair gates, common mode 0.25 V |
| outp, outn | output | outp - outn follows +A (inp - inn) |
| vcmo | input | output common mode, 0.54 V from the ADC's reference. In power-down it still supplies the leakage of the parked outputs, on top of sleep_current and largest at fast_hot |
| iref | input | 10 uA into the pin from a reference mirror. In power-down it is cut off inside Cotar and takes the cut-off device's leakage, on top of sleep_current and largest at fast_hot |
| en | input | high enables the amplifier |

## Model

model/cotar_model.sv is a real-number model of the amplifier in its gain-of-2 stage
(Cs = 1 pF, Cf = 0.5 pF). The feedback factor is beta = Cf / (Cs + Cf + Cin), where Cin is
the amplifier's own input capacitance on each side (about 0.3 pF). While amplify is high, the
differential output moves toward 2 vin / (1 + 1/(A beta)), where vin is the input held at
the fall of sample, with the time constant 1 / (2 pi f_p (1 + A beta)) and never faster
than the slew limit. While sample alone is high the outputs are shorted, and between the
phases they hold. In power-down, and until wake_ns after en rises, the outputs are parked
at vcmo. The model steps at a fixed 0.05 ns.

| Port | Direction | Type | Function |
|---|---|---|---|
| en | input | logic | high enables the amplifier |
| sample | input | logic | phase 1, the input is held when it falls |
| amplify | input | logic | phase 2 |
| vin | input | real | differential input, V |
| vout | output | real | differential output, V |
| vcm | output | real | output common mode, V |
| idd_ua | output | real | supply current, uA |

The model bench (`scripts/model_bench.py`, bench model in `signoff/cotar.toml`) takes every
parameter from the transistors at the corner it runs at, with cotar_core extracted, and then
compares the settling of the step bench's 0.5 V step with the model's own step. The model's
defaults are the bench's tt column, so the bare model is the typical amplifier, and a
simulation at another corner passes that corner's column. At tt the bench also runs the
bare model's step, which the model_defaults row holds to the same 15%.

| Parameter | Meaning | Taken from |
|---|---|---|
| gain_db | open-loop DC gain | dc_gain_db of the ac deck |
| pole_hz | open-loop dominant pole | unity_hz over the DC gain, of the ac deck |
| cin_pf | input capacitance, each side | cin_pf of the ac deck, at 1 MHz under the differential drive |
| slew_v_per_us | differential output slew rate | steepest 1 ns of a -0.45 to +0.45 V step in the stage |
| wake_ns | en to a settled output | the wake deck, measured as the wake bench measures it |
| supply_ua | supply current, enabled | idd_ua of the supply deck |
| sleep_ua | supply current in power-down | ipd_ua of the supply deck |

Both boost loops cross at least twice as high as the main loop, so the transistors' step
is a single exponential and the ac deck's pole describes it. Without Cin in the feedback
factor the model settled 16 to 20% early (Design failures, section Model settling, pole
from the ac run again). Note that wake_ns already holds the transistors' settling, so the
model's first output after a wake comes one settling time later than theirs.

`make burst` runs 200 conversions on the model in Icarus, as 20 bursts of 10 with a burst
every 20 us, driven by rtl/cotar_seq.sv with a wake count of 80 cycles (400 ns). Its
testbench is model/cotar_burst_tb.sv, kept beside the model because it is a SystemVerilog
bench run by make, while tests/ holds the pytest suite. The model runs on its defaults. The
record, runs/burst.txt, gives the parameters, the worst conversion error against twice the
held input, the mean supply current and the simulated time.

## Results

The datasheet, doc/datasheet.rst, describes Cotar for a chip team: pins, operating point,
every row with its worst and best figure, the common mode in mismatch, the main curves,
noise, the model, the sequencer, the area and what changed from the published circuit.

Every figure below comes from one run of `.ci/run` on a clean clone at commit 90d12db, at
the corners tt, slow_cold, slow_hot and fast_hot (1.08 V at the slow corners, 1.32 V at
fast_hot, and 1.08 V at every corner for the swing rows), with an empty HOME. It ended with
SIGNOFF PASS for both configurations. In `signoff/cotar.toml` cotar_core is extracted from
its drawn layout (capacitance only) and cotar_bias, cotar_cmfb and cotar_enable are
schematics with estimated wire loads. signoff prints these rows as "on the schematic",
because part of the circuit is not drawn. The table is written by
`python3 scripts/datasheet_table.py --markdown` from that run's
build/signoff/cotar/spec/values.csv. Every row is met, the two stretch rows too. The run
took 31 min 52 s of wall time on 8 cores with nothing else running, over the 20 minute
target (open item ci_time).

| Row | Limit | Worst (where) | Best (where) | Label | Status |
|---|---|---|---|---|---|
| dc_gain | at least 80 dB | 85.35 dB (slow_hot) | 91.41 dB (slow_cold) | cotar_core extracted | met |
| phase_margin | at least 55 deg | 85.37 deg (fast_hot) | 86.53 deg (slow_hot) | cotar_core extracted | met |
| settling | at most 150 ns | 76.02 ns (slow_hot) | 55.07 ns (slow_cold) | cotar_core extracted | met |
| output_swing | at least 1 Vpp | 1.11 Vpp (slow_hot vdd=1.08) | 1.383 Vpp (slow_cold vdd=1.08) | cotar_core extracted | met |
| wake | at most 400 ns | 276.2 ns (slow_hot) | 235.2 ns (fast_hot) | cotar_core extracted | met |
| supply_current | at most 1000 uA | 786 uA (tt) | 786 uA (tt) | cotar_core extracted | met |
| sleep_current | at most 1 uA | 0.8284 uA (fast_hot) | 0.8284 uA (fast_hot) | cotar_core extracted | met |
| offset_sigma | at most 2 mV | 0.7833 mV (tt, sigma of 30 samples) | 0.7833 mV (tt, sigma of 30 samples) | cotar_core extracted | met (stretch) |
| dc_gain_typical | at least 90 dB | 91.07 dB (tt) | 91.07 dB (tt) | cotar_core extracted | met (stretch) |
| dc_gain_mismatch | at least 80 dB | 85.06 dB (slow_hot sample 3) | 91.76 dB (slow_cold sample 5) | cotar_core extracted | met |
| function_typical | at most 0.1 % of 1 V | 0.01594 % of 1 V (tt) | 0.01594 % of 1 V (tt) | cotar_core extracted | met |
| function | at most 0.1 % of 1 V | 0.02164 % of 1 V (fast_hot) | 0.01537 % of 1 V (slow_cold) | cotar_core extracted | met |
| boost_n_stability | at least 50 deg | 57.07 deg (tt) | 61.21 deg (fast_hot) | cotar_core extracted | met |
| boost_p_stability | at least 50 deg | 59.91 deg (slow_cold) | 63.14 deg (slow_hot) | cotar_core extracted | met |
| cmfb_stability | at least 50 deg | 63.62 deg (fast_hot) | 79.49 deg (slow_cold) | cotar_core extracted | met |
| startup | at most 1000 ns | 110.1 ns (slow_hot) | 84.43 ns (tt) | cotar_core extracted | met |
| model_settling | at most 15 % | 2.845 % (tt) | 0.5395 % (fast_hot) | model against core extracted | met |
| logic_bench | at most 0 | 0 (one run) | 0 (one run) | RTL in Icarus | met |
| logic_reset | at most 0 | 0 (one run) | 0 (one run) | RTL in Icarus | met |
| flow_setup_slow | at least 0 ns | 1.152 ns (one run) | 1.152 ns (one run) | routed netlist | met |
| flow_hold_slow | at least 0 ns | 0.413 ns (one run) | 0.413 ns (one run) | routed netlist | met |
| flow_setup_fast | at least 0 ns | 2.704 ns (one run) | 2.704 ns (one run) | routed netlist | met |
| flow_hold_fast | at least 0 ns | 0.149 ns (one run) | 0.149 ns (one run) | routed netlist | met |
| flow_routing | at most 0 | 0 (one run) | 0 (one run) | routed netlist | met |
| wake_held_sample | at most 0.1 % | 0.05951 % (fast_hot) | 0.04976 % (slow_cold) | cotar_core extracted | met |
| boost_ratio | at least 2 | 2.243 (fast_hot) | 2.855 (slow_hot) | cotar_core extracted | met |
| cm_error_high | -20 to 20 mV | -16.13 mV (slow_cold vdd=1.08) | -4.27 mV (fast_hot vdd=1.08) | cotar_core extracted | met |
| cm_error_low | -20 to 20 mV | -16.13 mV (slow_cold vdd=1.08) | -4.27 mV (fast_hot vdd=1.08) | cotar_core extracted | met |
| output_swing_mismatch | at least 1 Vpp | 1.071 Vpp (slow_hot vdd=1.08 sample 10) | 1.386 Vpp (slow_cold vdd=1.08 sample 9) | cotar_core extracted | met |
| cm_error_high_sigma | at most 10 mV | 8.418 mV (slow_cold vdd=1.08, sigma of 10 samples) | 8.418 mV (slow_cold vdd=1.08, sigma of 10 samples) | cotar_core extracted | met |
| cm_error_low_sigma | at most 10 mV | 8.388 mV (slow_cold vdd=1.08, sigma of 10 samples) | 8.388 mV (slow_cold vdd=1.08, sigma of 10 samples) | cotar_core extracted | met |
| model_defaults | at most 15 % | 2.845 % (tt) | 2.845 % (tt) | model against core extracted | met |

The last three rows run the swing bench on ten fixed-seed mismatch samples at every corner.
Before this circuit the same samples gave a common-mode sigma of 34 to 48 mV and 14 of 40
dies under 1.0 Vpp. The per-corner figures, the share of each group of devices before and
after (runs/cm_groups_before.txt and runs/cm_groups.txt, `make groups`, schematic) and the
CMFB's transconductance and half-load pole are in the datasheet, section Common mode in
mismatch.

The same run judged `signoff/cotar_core.toml`, the drawn core alone at tt, slow_cold and
fast_hot: DRC and LVS clean, and SIGNOFF PASS.

| Row of the drawn core | Limit | Figure | Label |
|---|---|---|---|
| boost_n_margin | at least 50 deg | 57.1 deg (tt), 61.2 deg best | extracted |
| latchup_tie_distance (LU.b) | at most 20 um | 16.8 um | drawn GDS |
| wide_metal_spacing | at least 0 um | 0.16 um | drawn GDS |
| area, reported | not bound | 182.52 um x 173.24 um, 31,619 um2 | drawn GDS |

Figures the benches print beside the rows, from the same run:

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| rout_n_mohm, NMOS side | 38.0 | 52.9 | 23.7 | 20.6 |
| rout_p_mohm, PMOS side | 54.2 | 32.2 | 35.9 | 47.7 |
| main loop crossover in the loop bench, MHz | 21.0 | 22.8 | 16.0 | 19.5 |
| main loop crossover in the boost bench, voltage injection alone, MHz | 25.8 | 27.6 | 19.1 | 24.2 |
| NMOS and PMOS boost crossovers, MHz | 66.9, 79.5 | 70.7, 94.0 | 54.5, 63.0 | 54.4, 66.4 |
| fold-node pole over the NMOS boost crossover | 8.9 | 10.0 | 8.5 | 8.5 |
| g_cm_us, CMFB transconductance per side | 235.1 | 227.6 | 195.5 | 222.8 |
| half_pole_hz, CMFB half-load pole, MHz | 44.7 | 43.2 | 35.6 | 44.3 |
| cmfb crossover at zero, MHz | 12.5 | 12.0 | 9.2 | 11.4 |
| swing of the worst of ten samples, Vpp | 1.263 | 1.346 | 1.071 | 1.119 |
| input_cm_v in the step bench | 0.2501 | 0.2500 | 0.2500 | 0.2502 |
| wake ready_ns, sources ready after en | 42.5 | 56.9 | 55.6 | 33.0 |
| wake sum_min_v, lowest summing node | 0.107 | 0.134 | 0.087 | 0.032 |
| swing unsolved_points | 0 | 0 | 0 | 0 |
| function excursion_v, largest phase-edge excursion | 0.022 | 0.014 | 0.018 | 0.030 |
| model pole_hz and cin_pf (pF) | 2203, 0.330 | 2260, 0.332 | 3164, 0.311 | 3634, 0.328 |
| CMFB and bias supply current, uA | 168.9, 118.1 | | | 218.3, 120.1 |

The flow bench gave 1.152 ns of setup and 0.413 ns of hold slack at the slow corner, 2.704
and 0.149 ns at the fast corner, no violation after routing, and 14.88 ns of non-overlap at
the phase outputs at the slow corner. `make burst` (runs/burst.txt, model, on the model's
defaults, which are the tt column of the same run) gave a worst conversion error of
0.0049% of 1 V and 172.9 uA of mean supply current over 200 conversions in 20 bursts. The stack margins at 0.275 V per
side are in runs/headroom.txt (`make headroom`, schematic, commit 2afb944), and the
crossings of the supply and temperature ranges in runs/crossings.txt (`make crossings`,
commit 84c1dba, the same circuit and benches). Two project rows are missed at one crossing
each and stay on `signoff/pending`.

The plots come from the same run: the open-loop gain and phase, the step and the wake at
each corner, the swing curve at 1.08 V, the six conversions of the function bench at tt and
the drawn core.

![Open-loop gain and phase](doc/open_loop.png)

![Step in phase 2](doc/step.png)

![Wake from power-down](doc/wake.png)

![Gain against output level](doc/swing.png)

![Six conversions at typical](doc/function.png)

![The drawn core](doc/cotar_core.png)

## Running it

Two make targets serve day-to-day work:

- `make function` runs the main job, the whole circuit woken from power-down in the gain-of-2
  stage at typical, and prints its figures. The sequencer (rtl/cotar_seq.sv) drives the
  stage's phases and the en pin, co-simulated in Icarus Verilog through ngspice's d_cosim.
- `make test` runs what CI runs: it draws the core (`make gds`), compiles the sequencer for
  the co-simulation into `build/cosim/` (`make cosim`), runs the pytest cases of
  `measure/` and `scripts/kit_rules.py`, and then `signoff run` on `signoff/cotar_core.toml`
  and on `signoff/cotar.toml`, each whole.
- `make gds`, `make drc` and `make layout-png` draw the core into `build/gds/`, run the kit's
  DRC deck on it, and write doc/cotar_core.png.
- `make logic` runs the sequencer's self-checking bench with the model and its reset test in
  Icarus, and `make flow` takes the sequencer through the stock OpenROAD flow and times it
  at the slow and fast corners (both are also benches of `signoff/cotar.toml`).
- `signoff sim signoff/cotar.toml noise --corner tt` prints the phase 2 output noise, a
  continuous-time estimate from .noise that no row binds, so `signoff run` leaves it out.
- `signoff sim signoff/cotar.toml common_mode --corner tt --samples 10` prints the output
  common-mode error at zero and at 0.25 V per side for ten fixed-seed mismatch samples. No
  row binds it either; the swing bench's rows hold the error at the swing ends.

Longer records are make targets whose last output is kept in `runs/`:

| Target | Record | What it shows |
|---|---|---|
| `make headroom` | runs/headroom.txt | Vds against the saturation voltage of every stack device at 0.275 V per side, 1.08 V, ss, tt and ff at -40 and 105 C and tt at 27 C |
| `make ron` | runs/stage_ron.txt | on-resistance and time constant of each stage switch at slow_cold |
| `make cascode` | runs/cascode.txt | lowest current of each NMOS cascode during the settling step, at tt and fast_hot |
| `make burst` | runs/burst.txt | 200 duty-cycled conversions on the model, driven by the sequencer |
| `make crossings` | runs/crossings.txt | the shortest bench of each block (ac, boost, cmfb, supply, swing and wake) at the nine range crossings, with no mismatch, and each row that applies there |
| `make groups` | runs/cm_groups.txt | the common-mode error sigma with mismatch on one group of devices at a time, 30 fixed-seed samples at tt and slow_cold, every block schematic |
| `make plots` | doc/open_loop.png, doc/step.png, doc/wake.png, doc/swing.png, doc/function.png | curves of the last `signoff run` |

`scripts/crossings.py` adds the crossings to a configuration of its own in `build/crossings/`,
which includes `signoff/cotar.toml`, so CI never runs them. The target fails when a row is
missed or a bench gives no figures, and the record is kept either way.

runs/step_tolerance.txt holds the first circuit's step bench at typical with reltol and the maximum step
both halved, which moved settle_ns by 0.001 ns.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of the
specification at every corner from the benches in `benches/`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
in `signoff/pending`, which CI prints, with its reason and best figure.

There are two configurations. `signoff/cotar.toml` holds every locked row and judges the
whole amplifier, with cotar_core extracted from its drawn layout and the other blocks as
schematics. `signoff/cotar_core.toml` judges the drawn core alone: DRC, LVS, a
capacitance-only extraction, the NMOS boost margin at tt, slow_cold and fast_hot, and two
kit rules that `scripts/kit_rules.py` measures on the GDS (the largest distance from N+
outside a well to a substrate tie, and the smallest space beside a wide line on Metal1 to
Metal5 and TopMetal2). Each configuration lists its planted faults, whose patches are in
tests/faults/:

| Fault | Slip | Caught by |
|---|---|---|
| auxn_inputs_swapped | the auxn pair's inputs swapped, so the boost loop feeds back positively | dc_gain |
| auxn_compensation_oversized | the auxn compensation device drawn 25 um by 25 um instead of 2.5 um by 2.5 um, which drops the NMOS boost loop far below the main loop and slows the step | settling |
| pair_drain_wrong_fold | in the layout script, one input device's drains on the other fold node | lvs (signoff/cotar_core.toml) |
| seq_gap_after_short | the sequencer's gap after phase 2 counted one clock short | logic_bench |
| cmfb_mirror_finger_short | the CMFB's output-half mirror drawn with seven fingers instead of eight | cm_error_high |

The tools come from the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`
and its Icarus Verilog bridge, Icarus Verilog, Yosys, OpenROAD and OpenSTA with the
OpenROAD flow scripts in `$FLOW_HOME`, KLayout with the kit's PCells, `signoff`, Tcl and
Python 3. `.ci/run` checks for them, installs Tcl and Icarus Verilog from Debian's packages
where they are missing, and builds a Python venv with pytest and the klayout module in
`build/`.
