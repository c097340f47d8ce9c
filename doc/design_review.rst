Design review
=============

The plan was broken by reading it against the requirements, working concrete cases by
hand. The table keeps each finding, its severity, the fix and the bench or run that covers
it. Findings R1 to R10 came before any design work. C1 and C2 came from a second reading
of the plan and were then checked against the first transistor circuit. N1 to N9 came from
measuring the first circuit at every corner and reading its netlists before the corners,
mismatch and layout work. M1 to M3 came from the model, the crossings and the swing bench
once the core was drawn. P1, P5, P6 and P8 came from a third reading, of the plan's change
to a one-path CMFB and an enforced boost crossover, after the release with the core drawn.
Q1 came from a mismatch run of the swing bench on that release, and Q2 to Q8 from a fourth
reading, by hand calculation, of the plan's answer to it. The findings of the third reading
that belong to later work (P2, P3, P4, P7, P9) are taken with that work and are not in the
table yet. S1 and S2 came from reading the model and the datasheet as a chip team would use
them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow_cold, 1.08 V, outputs at 0.79 and 0.29 V. A CMFB tail pair is fully steered
       beyond about 0.15 V per side and loses its common-mode gain.
     - serious
     - Four DDA devices, each with its own rppd resistor to vss and no shared tail.
     - swing bench (common-mode error at each end), cmfb bench at zero and 0.25 V per
       side, function row
   * - R2
     - Slow_hot and fast_hot at 1.08 V with an output at 0.29 V. At 105 C no device
       saturates below 4 kT/q, and the level shift drifts with temperature and skew.
     - serious
     - Stack budgeted at 105 C, weak-inversion devices, matched followers on the cascode
       source and on a replica reference (vref_n, vref_p) from cotar_bias.
     - swing and ac benches at every corner, ``make headroom`` (Vds against Vdsat for
       every stack device at both swing ends, -40 and 105 C, 1.08 V)
   * - R3
     - Typical. A mirror-loaded DDA output as vcmfb gives two high-impedance poles in the
       common-mode loop and about 1 degree of margin.
     - serious
     - The DDA difference current ends in a diode-connected NMOS that forms vcmfb.
     - cmfb bench pm_deg at every corner, also at 0.25 V per side
   * - R4
     - Fast_hot, 1.32 V, 105 C. Clamped gate lines leave single off devices across the
       supply, about 0.6 to 1 uA in total.
     - serious
     - Every power-down path crosses two off devices or one short-channel switch, the
       vcmo gates are cut from the pin and grounded.
     - supply bench ipd_ua from a 24 us power-down transient, with the operating-point
       value and a per-block breakdown, outputs floating and pulled to vcmo
   * - R5
     - Step bench. Sinks of 140 uA against a 160 uA tail let one NMOS cascode cut off on
       a 0.25 V step.
     - moderate
     - Sinks at 180 uA, sources at 100 uA.
     - step bench, and ``make cascode`` (benches/step_cascode.spice at tt and fast_hot),
       recorded in runs/cascode.txt
   * - R6
     - Offset bench at typical. Sinks of 40 um2 with gm 2.3 times the pair's give about
       2.2 mV sigma.
     - moderate
     - Sinks of 160 um2 per side, sources of 60 um2, pair of 48 um2.
     - offset bench, 30 fixed-seed samples at typical
   * - R7
     - Boost crossover at a third of the fold pole and follower pole at 3 times the
       crossover leave 47 degrees.
     - moderate
     - Fold and follower poles at 5 times the boost crossover or more.
     - boost bench pm_n_deg and pm_p_deg with their crossovers, every corner
   * - R8
     - Default reltol 1e-3 solves the nodes to 0.3 to 0.8 mV against a 0.25 mV band.
     - moderate
     - method=gear, reltol 1e-4, vntol 1e-7 and a fixed maximum step of 50 ps in every
       transient bench.
     - configuration options, step bench
   * - R9
     - Slow_cold. The large bias lines take 110 to 180 ns to wake at 8 uA per diode.
     - moderate
     - Wake-assist pulse of about 50 ns from cotar_enable, which adds several times iref
       into the master that sets vb_sink, the line every other bias line follows.
     - wake bench, which holds every bias line to 1% inside wake_ns
   * - R10
     - Slow_cold, 1.08 V. Minimum-length transmission gates passing 0.54 V sit below
       threshold, about 200 kohm for 2 um.
     - moderate
     - Long-L transmission gates sized from their on-resistance at slow_cold.
     - ``make ron`` (benches/stage_ron.spice at slow_cold), recorded in runs/stage_ron.txt
   * - C1
     - Wake and start-up measured on v(outp,outn) alone. A symmetric circuit with zero
       input reads as settled at once even with its bias or CMFB dead, and a common mode
       still 40 mV off passes.
     - serious
     - wake_ns and startup settle_ns are the latest settling of the differential output,
       the output common mode, the bias lines, vcmfb and the regulated nodes. Start-up
       runs with 0.25 V differential held on the stage, so the output is nonzero.
     - wake and startup benches through measure/
   * - C2
     - Nobody owns the 10 ns non-overlap. Phase 2 starting while the Cs top plates are
       still on vcmi loses about 10% of the sample for 100 ps of overlap.
     - serious
     - The sequencer gives 15 ns gaps and opens the top plates one clock ahead of the
       bottom plates. The function bench runs the stage from its outputs, co-simulated in
       Icarus.
     - function rows
   * - N1
     - Wake bench at slow_cold and slow_hot, 564 and 547 ns. The CMFB trim preset ended on
       an RC long before the core was biased, and the integrator then unwound what the
       unbiased core had put on it.
     - serious
     - The trim and its preset are gone with the one-path CMFB of P1, which holds no
       state, and the assist pulse speeds vb_sink. The row is met at every corner.
     - wake row at every corner, with the settling time of each bias line, vcmfb, the
       regulated nodes, the common mode and the differential output, and ready_ns
   * - N2
     - Wake bench at fast_hot, first output 1.8% low. The sinks lead the sources, pull both
       outputs to about 40 mV and push the summing nodes below ground.
     - serious
     - A sources-ready detector in cotar_enable (a source finger against 70% of its current
       in a sink copy) holds both cascodes off through the auxiliary amplifiers' clamps
       and keeps the outputs parked until the sources carry their current.
     - project row wake_held_sample (final error at most 0.1%), with sum_min_v and
       sum_max_v printed beside it
   * - N3
     - Ac bench at fast_hot, 80.47 dB, four of ten mismatch samples below 80 dB.
     - serious
     - The auxiliary cascode gate sits a fixed I.R above the reference follower, the
       auxiliary mirror load is 12u/6u, and the PMOS cascodes are 0.4 um long. The sources'
       and sinks' densities are unchanged.
     - dc_gain and dc_gain_mismatch rows, the ac bench's rout_n_mohm and rout_p_mohm,
       swing row at 1.08 V
   * - N4
     - Ss, 1.08 V, 105 C with bcs resistors. vref_n and vref_p carry iref through an rppd,
       so they move 13 to 33 mV with the resistor corner.
     - serious
     - Not fixed yet (open item level_shift).
     - ``make crossings``, recorded in runs/crossings.txt, case ss_bcs_low_hot
   * - N5
     - Boost bench once the core is extracted. Its sources sat across 5 ohm ideal wires,
       which the flat extracted cell does not keep.
     - serious
     - Each cascode gate wire is a minimum rsil resistor with both nets labelled, in the
       schematic and in the layout.
     - boost rows in both configurations on the extracted core
   * - N6
     - Step bench once the core is extracted. It read xcn1 and xcn2 by device name.
     - serious
     - Row benches probe labelled nets only. The lowest cascode current moved to
       ``make cascode``.
     - every row measured on the extracted core in CI, runs/cascode.txt
   * - N7
     - Swing bench, exactly 1.0 Vpp at slow_hot and 1.2 Vpp where its sweep stopped.
     - moderate
     - Each end is one DC sweep to 0.9 V of differential output in 1.25 mV steps, and the
       common-mode error is read at the ends found.
     - output_swing row at every corner
   * - N8
     - Function bench at tt, about 0.9 V jumps at the end of each phase 2 from
       bench-made phases.
     - moderate
     - The amplifier ran open loop in the gaps, because every switch around it was open.
       On the sequencer's phases the stage keeps Cf across it outside phase 1, with
       break-before-make gates (Design failures, "Open loop in the phase gaps").
     - function rows, with the largest excursion at a phase edge (excursion_v) printed
       by the function bench
   * - N9
     - Step bench at tt and fast_hot. Gate leakage through the 1 Gohm feeds lifted the
       input common mode to 0.30 and 0.41 V.
     - moderate
     - A common-mode servo holds the summing nodes at vcmi.
     - step and loop benches, which print input_cm_v
   * - M1
     - Model bench at every corner. The NMOS boost loop crosses at 23 to 36 MHz, below
       the main loop's 34 to 51 MHz, against the plan's budget of twice the main loop. Its
       doublet adds a slow part of about 1% to the step, so a one-pole model with the ac
       run's pole settles 16 to 49% early.
     - moderate
     - Closed with P6. Both boost loops now cross at least twice as high as the main loop,
       the step is a single exponential, and the model takes its pole from the ac run
       again, with the amplifier's input capacitance in its feedback factor (Design
       failures, "Model settling, pole from the ac run again").
     - model_settling row (pole from the ac deck), boost_ratio row, settling row
   * - M2
     - Fs, 1.08 V, 105 C. The auxn cascode goes into triode under a cascode gate of
       0.48 V, and the gain falls to 78.2 dB.
     - serious
     - NMOS cascodes at 22 um instead of 30 um, which raises their gate and costs 28 mV
       of swing at slow_hot (Design failures, "Gain at fs, 1.08 V, 105 C").
     - ``make crossings``, recorded in runs/crossings.txt, case fs_low_hot
   * - M3
     - Swing bench, schematic at slow_cold and extracted at tt. An operating point fails
       and ngspice's transient fallback reads a wrong level with any gain.
     - moderate
     - The bench became one DC sweep from zero at each end, each point starting from the
       one before, and every level solves at every corner on the schematic and extracted.
       A level is kept only if the servo meets its DC equation, and unsolved levels count as
       below 66 dB (unsolved_points).
     - output_swing row at every corner
   * - P1
     - Every corner at 1.08 V. A one-path CMFB that mirrors only the output devices into
       the vcmfb diode and subtracts the vcmo devices at the diode node follows their Vgs,
       not vcmo (+70 mV at slow_cold, -77 mV at fast_hot).
     - serious
     - A differential-difference pair. The output devices and the vcmo devices each drain
       into a matched PMOS diode, both halves are mirrored eight times, and their
       difference goes into the vcmfb diode, whose standing current comes from the new
       vb_cmfb line. I.R is 0.3 V at slow_cold. No integrator, trim, preset or timer is
       left. The two halves' mismatch is not within 20 mV: ten fixed-seed samples give a
       sigma of 41 mV at tt and 51 to 55 mV at slow_cold, mostly from the PMOS half loads
       (open item cmfb_mismatch).
     - cm_error_high and cm_error_low rows (swing bench, every corner), cmfb_stability and
       wake rows, ``make crossings``
   * - P5
     - The sinks' 1.7 pF on a 30 uA vcmfb diode put its pole at 31 to 51 MHz. A pole at
       three times a 30 to 60 MHz crossover would need about 166 uA in the diode.
     - moderate
     - The diode pole is cancelled by the source-resistor bypass zero, near 12 MHz. With the
       1.5 pF output load of P6 the loop crosses at 6 to 10 MHz, below the plan's 30 to
       60 MHz, with 79 to 97 degrees, and the common mode still settles inside the wake.
     - cmfb_stability row at zero and 0.25 V per side, ``make crossings``
   * - P6
     - The main loop crossed at 50.8 MHz at slow_cold and the NMOS boost loop at 23 to
       36 MHz, so twice the main loop was out of reach under the old 100 MHz cap, and the
       boost doublet left a 5 to 12 ns tail in the step.
     - moderate
     - cotar_auxn got a cascoded short-L mirror and short pair cascodes, both auxiliary
       amplifiers more follower and pair current, and each output 1.5 pF of cap_cmim, which
       brings the main loop to 21 to 30 MHz. The boost loops cross at 2.08 to 2.69 times the
       main loop, at least 8 times below the fold node's pole, with at least 56.9 degrees.
       The boost bench measures the main loop on the same amplifier.
     - boost_ratio row (at least 2), boost_n_stability and boost_p_stability rows,
       model_settling row, ``make crossings``
   * - P8
     - cotar_cmfb broke its loop across an ideal 5 ohm resistor, which an extracted cell
       would not keep and which sat between two analog blocks.
     - moderate
     - A minimum rsil resistor (xrw) between the diode node and vcmfb, both nets named, and
       the cmfb bench breaks the loop across it.
     - cmfb_stability row, on the schematic until cotar_cmfb is drawn
   * - Q1
     - Ten fixed-seed mismatch samples per corner at 1.08 V, core extracted. The common-mode
       error at the swing ends has a sigma of 34 to 48 mV, and 14 of 40 samples miss
       1.0 Vpp, 7 of them at slow_hot, where the nominal swing was 1.03 Vpp.
     - serious
     - The CMFB's half loads, the masters of the core's lines and the stack were redone
       (Q2 to Q4), for a nominal swing of 1.1 Vpp and a sigma within 10 mV. ``make groups``
       measures each group's share with mismatch on that group alone.
     - output_swing_mismatch row (every one of ten samples at every corner), the
       cm_error_high_sigma and cm_error_low_sigma rows, runs/cm_groups.txt against
       runs/cm_groups_before.txt
   * - Q2
     - Halving the DDA's resistors at a fixed I.R and lowering the mirror ratio to keep k.I
       leaves G, the crossover and the masters' share where they were, and a 1:1 mirror puts
       the half-load pole near 10 MHz.
     - serious
     - k stays 8 and I doubles, in devices of twice the area. The half loads are
       degenerated by about 0.1 V and closed as diodes through NMOS followers, which lifts
       the pair's drains out of the degeneration's way and isolates the mirror gates. The
       reference half's gain sits in a large flip mirror that no loop signal passes. G rose
       1.3 to 1.7 times, not twice, because the crossover must stay under a third of the
       half-load pole and the CMFB within 180 uA (Design failures, section Common mode in
       mismatch).
     - g_cm_us and half_pole_hz printed by the cmfb bench at every corner, cmfb_stability
       row, group table
   * - Q3
     - vb_src's 20u/0.3u master and its single 10u/2u copy hold 400 um of sources only to
       about 2%, 7 to 25 mV of common-mode error even at twice the G.
     - serious
     - The source, tail and CMFB lines each take a bank of single-finger sink copies (four,
       four and three) into master fingers at the core's own finger width, L and density.
       More copies would hold 1% but break the 800 uA supply budget. The assist device
       narrowed to 0.7 um, because the banks' gate load made vb_sink overshoot.
     - group table, wake row, supply_current row
   * - Q4
     - A range of 0.27 to 0.81 V is 1.08 Vpp, and the DDA's nominal dip toward the NMOS end
       at the swing ends takes more. A cap on each sample's error would fail on the dip
       alone.
     - serious
     - The NMOS cascodes went from 22u to 44u and the PMOS cascodes from 120u to 240u, with
       wider auxn followers and a faster auxp, for a nominal swing of at least 1.1 Vpp at
       every corner at 1.08 V. Mismatch is judged on the swing of every sample and on the
       error's sigma, not on a per-sample cap.
     - output_swing, output_swing_mismatch, cm_error_high and cm_error_low rows,
       ``make headroom`` at 0.275 V per side
   * - Q5
     - 360 uA of core, 180 uA of CMFB and 100 uA of bias leave 10 uA of a 750 uA total for
       the auxiliary amplifiers.
     - moderate
     - The total is budgeted at 800 uA at tt with the auxiliary amplifiers at their
       measured currents. The master banks were sized to fit it.
     - supply_current row, per-block currents printed by the supply bench
   * - Q6
     - With 160 of 180 uA of CMFB current left whole, the speed setting draws 61% of the
       full setting's current.
     - moderate
     - Not built yet. The speed setting must switch an equal rppd segment into each of the
       DDA's source resistors, and now into the half-load resistors too.
     - the speed setting's supply row, when that setting is built
   * - Q7
     - More DDA current at a fixed I.R needs wider devices, whose gates load the outputs
       above the bypass zero.
     - moderate
     - The DDA devices went from 80u/0.7u to 80u/2u, twice the area at twice the current,
       with the same threshold at less width and half the drain capacitance.
     - settling, phase_margin and cmfb_stability rows
   * - Q8
     - At 105 C vref_n clears the sinks' Vdsat by 4 mV, against a 3 mV sigma of the auxn
       offset.
     - moderate
     - No change beyond P3's target, which the level-shift work must meet. A sample's
       offset shows in its gain.
     - dc_gain_mismatch row, ``make headroom``
   * - S1
     - The model on its own defaults at tt settles the 0.5 V step in 31.9 ns against the
       transistors' 58.3 ns, 45% early.
     - moderate
     - Defaults set to the model bench's tt column.
     - model_defaults row
   * - S2
     - Voltage injection alone reads the phase margin 12 degrees high, as 0.33 pF of input
       faces 1.5 pF behind the break. Documents omitted power-down pin leakage and switches.
     - minor
     - Double injection, and the datasheet names both.
     - phase_margin row
