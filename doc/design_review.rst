=====================
Atrex design review
=====================

1 Scope
=======

The plan was reviewed against the specification before design work began, and a second set of cases was raised later against the plan and the specification. Each finding below was worked through a concrete case, and each names the test or run that covers it. The status column gives the result of that test on the first-cut schematic, from ``signoff run signoff/atrex.toml``, or says that the test is not built yet. A row that is not built or not met is also listed in signoff/pending.

2 Plan findings
===============

The findings on the plan are given in the table below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Diode-loaded preamps at the planned common modes give a gain near 1.25, so a planned gain of 4 cannot divide the latch offset as budgeted.
     - high
     - Budget a gain of at least 2.5 at every corner with a latch sigma of at most 8 mV, and use lvt diode loads.
     - noise bench prints gain_p and gain_n at every corner; threshold rows
     - Open. N gain 2.9 to 3.5 is met. P gain is 1.15 to 1.90, listed as preamp_gain_p. The threshold rows hold because the latch offset was kept small.
   * - R2
     - With useful gain the P preamp output sits near 0.9 V and the N output near 0.6 V, where a same-polarity StrongARM input carries almost no current and cannot regenerate in 2 ns at ss_cold.
     - high
     - P preamps drive an nfet StrongARM on CK and N preamps a pfet StrongARM on CKB.
     - ramp rows at ss_cold and sf_cold; noise bench prints cm_p and cm_n
     - Met. Code error 0 and no missing code at all four corners.
   * - R3
     - A 2 mV margin on the threshold rows fails one row in three at 20 samples.
     - high
     - Design for a sigma of at most 6.3 mV and 25 mV in total.
     - threshold rows at four corners with 20 samples; a 200-sample run outside CI
     - Rows met, worst 23.8 mV (tap 4, ss_cold). The 200-sample run is not built yet (threshold_200).
   * - R4
     - A 1 mV staircase over seven taps takes about 280 s a run and overruns CI.
     - high
     - Bisect each threshold in one run.
     - datasheet CPU table; whole CI run
     - Met. 7 halvings per tap, about 33 s a run at tt.
   * - R5
     - A hold miss at the encoder input register reads the latch reset levels and gives code 7 for any input.
     - high
     - t_ck of at least 0.5 ns at ff_hot by design; hold margin of at least 0.15 ns printed by the ramps; flow input delay from the measured reset path.
     - project rows ramp_hold_margin and clock_delay at every corner; encoder flow hold slack
     - Rows met. Hold margin 0.71 ns and t_ck 0.74 ns at ff_hot, and 0.65 ns and 0.58 ns at the ff, -20 C, 1.9 V crossing. The flow is not built yet.
   * - R6
     - At sf, -20 C, 1.7 V and res low the pfet tail margin at tap 3 is about -35 mV.
     - high
     - Add the sf_cold corner, tie each pfet pair's n-well to its source, size the tails for 0.1 V of VDSAT.
     - tail_headroom row at ss_cold and sf_cold
     - Met, 188 mV at ss_cold and 222 mV at sf_cold.
   * - R7
     - Device probes fail on the extracted core, so the headroom row could never pass there.
     - medium
     - Read node voltages only, and take VDSAT from replica devices in the deck.
     - headroom bench on the drawn core
     - The bench reads node voltages and replicas only. The drawn core does not exist yet (atrex_core_layout).
   * - R8
     - A preamp time constant of 0.5 ns cannot be met at a useful gain.
     - medium
     - Allow 1.5 ns, with P and N within 0.3 ns.
     - noise bench prints tau_p and tau_n
     - Met. 0.30 ns to 0.57 ns, P and N within 0.23 ns.
   * - R9
     - The tap 7 nfet pair and the tap 1 pfet pair leave saturation first.
     - medium
     - Common-mode windows in the plan.
     - headroom bench prints both pair margins at every corner (project rows)
     - Tap 7 met, 83 mV worst at sf_cold. Tap 1 is -91 mV at ff_hot, listed as pair_headroom_t1.
   * - R10
     - At W = 2.85 um the ladder head mismatch gives 0.8 mV of tap error.
     - medium
     - W = 5.73 um segments.
     - model bench prints the taps it takes from the ladder
     - Sized. The model bench is not built yet.
   * - R11
     - A slice of 20 devices has no room for dummies.
     - medium
     - Draw dummies in the array, outside the slice cells.
     - LVS of the drawn core
     - Each slice holds exactly 20 devices. The layout is not drawn yet.
   * - R12
     - A layout fault planted in a configuration of kind models can only be caught by a long row.
     - medium
     - Plant it in the core's configuration of kind analog, where LVS catches it.
     - that fault entry
     - Not built yet (fault_layout).

3 Later cases
=============

The cases raised later are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - If each bisection step redraws the mismatch, a true sigma of 15 mV reads as about 10 mV and the threshold row passes when it must fail.
     - high
     - Each step changes the input source with alter and runs a fresh transient, with no reset, so parameters are never evaluated again.
     - project row threshold_repeat: taps 1 and 7 are searched twice in each sample and must agree
     - Met. 0 mV difference in all 80 samples. No case that makes this row fail has been run, so it shows that the search repeats, not that a redraw would be caught.
   * - S2
     - A bias stuck at zero current settles to its own leakage at once, so a settling-time row alone passes.
     - high
     - The startup bench compares the final currents of both ramps with the conducting-state current from an operating point with a nodeset, and prints start_ok. A failed start prints a settling time of the whole run.
     - project row bias_started; planted fault startup_gate_on_vbp
     - Met. start_ok is 1 at all four corners. The fault entry is in signoff/atrex.toml.
   * - S3
     - A routed clock tree delays the encoder's falling-edge capture past the latch reset, while the ramps run a netlist with no tree and the flow's ordinary input delay gains half a cycle of hold.
     - high
     - Run the ramps with the routed encoder netlist, and constrain T by a minimum input delay from CLK falling in the flow.
     - ramp rows and ramp_hold_margin on the routed netlist; encoder flow hold slack
     - Not built yet, since the flow comes later (encoder_clock_tree).
