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
 en ──► cotar_enable ──► on, off, assist ──► clamps and switches in every block
 iref ─► cotar_bias ──► vb_tail vb_src vb_sink vref_n vref_p vb_lsn vb_lsp vb_auxn vb_auxp
                              │
 inp ─┐                       ▼
      ├─► cotar_core: PMOS pair, NMOS sinks, NMOS and PMOS regulated cascodes ─┬─► outp
 inn ─┘      ├─ cotar_auxn ×2   PMOS followers + cascoded NMOS pair            └─► outn
             └─ cotar_auxp ×2   NMOS followers + PMOS pair
 outp, outn, vcmo ─► cotar_cmfb (DDA) ─► vcmfb (diode node) ─► share of the NMOS sinks
```

| Block | File | Contents |
|---|---|---|
| cotar | cells/cotar.spice | top level, wiring only |
| cotar_bias | cells/cotar_bias.spice | self-biased wide-swing masters, replicas for vref_n and vref_p, reference cut-off |
| cotar_core | cells/cotar_core.spice | PMOS input pair, NMOS sinks (fixed part and CMFB share), regulated cascodes, PMOS sources |
| cotar_auxn | cells/cotar_auxn.spice | auxiliary amplifier on an NMOS cascode |
| cotar_auxp | cells/cotar_auxp.spice | auxiliary amplifier on a PMOS cascode |
| cotar_cmfb | cells/cotar_cmfb.spice | differential-difference CMFB ending in a diode node |
| cotar_enable | cells/cotar_enable.spice | pin buffer, bias-line clamps, wake-assist pulse |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | input pair gates, common mode 0.25 V |
| outp, outn | output | outp - outn follows +A (inp - inn) |
| vcmo | input | output common mode, 0.54 V from the ADC's reference |
| iref | input | 10 uA into the pin from a reference mirror |
| en | input | high enables the amplifier |

## Results

RESULTS_TABLE

## Running it

Two make targets serve day-to-day work:

- `make function` runs the main job, the whole circuit woken from power-down in the gain-of-2
  stage at typical, and prints its figures.
- `make test` runs what CI runs: the pytest cases of `measure/` and `signoff run` on
  `signoff/cotar.toml`, whole.

Longer records are make targets whose last output is kept in `runs/`:

| Target | Record | What it shows |
|---|---|---|
| `make headroom` | runs/headroom.txt | Vds against the saturation voltage of every stack device at both swing ends, 1.08 V, -40 and 105 C |
| `make ron` | runs/stage_ron.txt | on-resistance and time constant of each stage switch at slow_cold |
| `make plots` | doc/wake.png, doc/function.png | waveforms of the last `signoff run` |

runs/step_tolerance.txt holds the step bench at typical with reltol and the maximum step
both halved, which moved settle_ns by 0.001 ns.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of the
specification at every corner from the benches in `benches/`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
in `signoff/pending`, which CI prints, with its reason and best figure.

The tools come from the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`,
`signoff`, Tcl and Python 3. `.ci/run` builds a Python venv with pytest in `build/`.
