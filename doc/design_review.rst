Design review
=============

The plan was broken by reading it against the requirements, working concrete cases by
hand. The table keeps each finding, its severity, the fix and the bench or run that covers
it. Findings R1 to R10 came before any design work. C1 and C2 came from a second reading
of the plan and were then checked against the first transistor circuit.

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
     - Wake-assist pulse of about 50 ns from cotar_enable. The pulse is made, but
       cotar_bias does not use it yet (open item wake_assist).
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
     - The sequencer must give the gaps itself. Until it exists, the function bench makes
       its own clocks with 10 ns gaps, and the function bench driven from the sequencer
       stays on the pending list.
     - pending, with the sequencer
