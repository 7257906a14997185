=====================
Atrex design review
=====================

1 Scope
=======

The plan was reviewed against the specification before design work began, and a second set of cases was raised later against the plan and the specification. Each finding below was worked through a concrete case, and each names the test or run that covers it. The status column gives the result of that test on the present design, with the comparator array drawn and extracted, and names the run that gave it, or says that the test is not built yet. Unless a status names another run, it comes from the CI run on commit bd6b376 (.ci/run on a clean clone, five corners) in sections 2 to 6, and from the CI run on commit 19163f7 in sections 7 to 9 and in the statuses of S5, D2 and E2, which follow the P latch. A row that is not built or not met is also listed in signoff/pending.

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
     - Open. N gain at tap 7 is 2.84 to 3.60, met. P gain at tap 1 is 1.25 to 1.48, out of reach by three recorded attempts and listed as preamp_gain_p. The threshold rows hold with the latch offset kept small.
   * - R2
     - With useful gain the P preamp output sits near 0.9 V and the N output near 0.6 V, where a same-polarity StrongARM input carries almost no current and cannot regenerate in 2 ns at ss_cold.
     - high
     - P preamps drive an nfet StrongARM on CK and N preamps a pfet StrongARM on CKB.
     - ramp rows at ss_cold and sf_cold; noise bench prints cm_p and cm_n
     - Met. Code error 0 and no missing code at all five corners.
   * - R3
     - A 2 mV margin on the threshold rows fails one row in three at 20 samples.
     - high
     - Design for a sigma of at most 6.3 mV and 25 mV in total.
     - threshold rows at four corners with 20 samples; a 200-sample run outside CI
     - Met on the extracted array, 19.7 mV worst (tap 7, sf_cold). The schematic and extracted runs and the 200-sample records at ss_cold and sf_cold are in doc/thresholds.md.
   * - R4
     - A 1 mV staircase over seven taps takes about 280 s a run and overruns CI.
     - high
     - Bisect each threshold in one run.
     - datasheet CPU table; whole CI run
     - Met. 5 halvings per tap over +-16 mV, a wider search where a result lands on the edge, and 2 repeated steps, each step ended once its slice has decided, 16 s to 21 s a run with eight runs side by side on this machine (P1).
   * - R5
     - A hold miss at the encoder input register reads the latch reset levels and gives code 7 for any input.
     - high
     - t_ck of at least 0.5 ns at ff_hot by design; hold margin of at least 0.15 ns printed by the ramps; flow input delay from the measured reset path.
     - project rows ramp_hold_margin and clock_delay at every corner; encoder flow hold slack
     - Met. With the routed encoder and its clock tree the hold margin is 0.63 ns at ff_hot (ramp bench), and the flow's hold slack is 0.33 ns with the minimum input delay from CLK falling taken from the ramps (encoder_flow bench). t_ck is 0.76 ns at ff_hot (clkgen bench), and 0.58 ns at the ff, -20 C, 1.9 V crossing (doc/crossings.md).
   * - R6
     - At sf, -20 C, 1.7 V and res low the pfet tail margin at tap 3 is about -35 mV.
     - high
     - Add the sf_cold corner, tie each pfet pair's n-well to its source, size the tails for 0.1 V of VDSAT.
     - tail_headroom row at ss_cold and sf_cold
     - Met, 181 mV at ss_cold and 197 mV at sf_cold (headroom bench, extracted).
   * - R7
     - Device probes fail on the extracted core, so the headroom row could never pass there.
     - medium
     - Read node voltages only, and take VDSAT from replica devices in the deck.
     - headroom bench on the drawn core
     - Met. The bench reads node voltages and replicas only and runs on the extracted array, with the extraction's flat node names for the copied nodes (layout notes 2.3).
   * - R8
     - A preamp time constant of 0.5 ns cannot be met at a useful gain.
     - medium
     - Allow 1.5 ns, with P and N within 0.3 ns.
     - noise bench prints tau_p and tau_n
     - Met. 0.42 ns to 0.58 ns at taps 1 and 7, P and N within 0.13 ns (fs_hot), project row preamp_tau_skew.
   * - R9
     - The tap 7 nfet pair and the tap 1 pfet pair leave saturation first.
     - medium
     - Common-mode windows in the plan.
     - headroom bench prints both pair margins at every corner (project rows)
     - Met at the five corners after V1 and E1 (headroom bench, extracted), 38 mV at tap 1 (fs_hot) and 93 mV at tap 7 (sf_cold).
   * - R10
     - At W = 2.85 um the ladder head mismatch gives 0.8 mV of tap error.
     - medium
     - W = 5.73 um segments.
     - model bench prints the taps it takes from the ladder
     - Met. The ladder and model benches read every tap within 1 uV of ideal at the five corners (extracted array, capacitance only), and the planted fault ladder_segment_length, one segment drawn 2 um long, fails the ladder_inl row.
   * - R11
     - A slice of 20 devices has no room for dummies.
     - medium
     - Draw dummies in the array, outside the slice cells.
     - LVS of the drawn core
     - Met. Each slice holds exactly 20 devices, the dummy fingers and dummy tiles are shorted MOS devices that LVS drops, and the two dummy ladder bars are listed in atrex_array only. LVS of signoff/atrex_array.toml matches.
   * - R12
     - A layout fault planted in a configuration of kind models can only be caught by a long row.
     - medium
     - Plant it in the core's configuration of kind analog, where LVS catches it.
     - that fault entry
     - Met. tests/faults/array_taps_crossed.patch crosses taps 3 and 4 between the ladder and the bus tracks, and LVS in signoff/atrex_array.toml fails on it.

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
     - project row threshold_repeat: the last search step of taps 1 and 7, which lies within 1 mV of the threshold, runs again at the end of each sample, and its decision must not change. Whole second searches of taps 1 and 7 were used before and cost 10 more transients a run.
     - Met, 0 changed decisions in all 80 samples of the CI run. No case that makes this row fail has been run, so it shows that the search repeats, not that a redraw would be caught.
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
     - Met. The ramps simulate the flow's routed netlist with its two clock leaves, and ramp_codes.py counts the hold margin from the later leaf, 0.63 ns at ff_hot against 0.80 ns without the tree. The flow takes the input delays from the same ramps and reports 0.33 ns of hold slack (doc/flow_notes.md).
   * - S4
     - Once the P latch slowed (the P preamp common mode fell to about 0.65 V), the threshold bench's fixed read 3.0 ns after its clock edge caught P latches that had not yet decided and counted them as low, which moved the P thresholds of the extracted core by about +9.5 mV at tt and broke the model's agreement at ss_cold.
     - high
     - Each search step now ends once T and the slice's own QB stand at opposite valid levels, and runs to at most 10 ns otherwise, with no figures from a latch that never decides (doc/bench_notes.md 2.11). The aperture bench reads 6 ns after its edge and clears search_ok unless T and QB have parted.
     - threshold rows, threshold_repeat and model_agreement at five corners; sampling_measured
     - Met. The threshold rows hold at five corners and the model's thresholds lie within 1.0 mV of the core's. The same search read the P taps at ss_cold 39 mV high before the change.
   * - S5
     - The decision bench simulated the slice netlists, so the 2 ns decision budget was judged without the array's wiring, which nearly doubles the P latch's decision time at the low common mode.
     - high
     - The decision bench instantiates the drawn array, so it runs on the extraction. The P latch input pair went from 8/0.5 um to 12/0.35 um and its clocked tail from 4 um to 6 um (doc/slice_notes.md 3.16), and the P tile's latch was re-routed with shorter OA, OB, X1 and X2 wiring (3.17).
     - decision_time row at five corners, extracted
     - Open, 2.36 ns at ss_cold (P slice, extracted) after the attempts of doc/slice_notes.md 3.16 to 3.24, listed as decision_time (F1).

4 Review of the built converter
===============================

The cases below were found by reading the first cut's netlists and benches and by running it, and by a review of the revised plan. They are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The latch term of the noise estimate was kT/C of the preamp output node, which the preamp's .noise already holds, while the latch's own input pair was not counted. At ff_hot the P slice's total would pass 1 mV.
     - high
     - Estimate the latch noise from its input pair integrating on X1, X2, OA and OB, referred to the latch input by the integration gain ("The StrongARM Latch", B. Razavi, IEEE Solid-State Circuits Magazine, 2015), with node capacitances and device figures from the simulation at each corner. The repaired estimate read 1.27 mV at ff_hot, so the circuit was changed: the P pair's n-well went to VDD (V1) and the P latch input pair from 4 um to 8 um.
     - comparator_noise row at every corner; the noise bench prints preamp part, latch part and total of both slices
     - Met, 0.73 mV worst (P slice at tap 1, fs_hot, noise bench, schematic), after E1.
   * - D2
     - The decision time and latch offset quoted in the notes came from development decks that are not kept, so the 2 ns budget had no check and the encoder flow's input delay no measured source.
     - medium
     - benches/decision.sp fires a P slice at tap 1 and an N slice at tap 7 with 1 mV and 0.1 mV of input and prints each clock edge to Q time. The figures from decks that are not kept were withdrawn from the notes.
     - project row decision_time (1 mV, at most 2 ns) at every corner
     - Open. The decision bench now runs on the extracted array (S5), where the P slice decides 1 mV in 2.36 ns at ss_cold (F1). Listed as decision_time.
   * - D3
     - The 20-sample threshold rows had no check of their own scatter, and the threshold bench had not run at the crossings.
     - medium
     - ``make threshold-200`` runs 200 samples on the extracted array at its worst corner, and ``make crossings`` includes the threshold bench with no mismatch.
     - those recorded runs, in doc/thresholds.md and doc/crossings.md
     - Run and recorded. The threshold bench at the 7 crossings reads at most 1.5 mV of nominal error (doc/crossings.md). Over 200 samples at sf_cold the worst tap is tap 5 at 17.3 mV (doc/thresholds.md).
   * - V1
     - The P preamp gain was 1.15 at ff_hot with the tap 1 pair out of saturation, and fs at 85 C lowers the tap 1 source further.
     - medium
     - Recorded attempt: the P pair's n-well on VDD against on its source, judged on gain, pair margin, tail margin and threshold spread (slice notes 3.3). The n-well on VDD was kept. The fs, 1.7 V, 85 C, res low crossing was added.
     - preamp_gain_p and pair_headroom_t1 rows; tail_headroom at ss_cold and sf_cold; crossing fs_hot
     - pair_headroom_t1 met at the five corners after E1, 38 mV worst at fs_hot (headroom bench, extracted). preamp_gain_p stays listed.
   * - V2
     - The plan's N common-mode ceiling of 0.9 V named the wrong constraint. The tap 7 pair's worst corner is sf_cold, and loads sized there lift the common mode above 0.9 V at tt and ff_hot.
     - medium
     - The ceiling is set by the pfet latch's decision time, and the floor by the tap 7 pair margin at sf_cold.
     - decision_time and pair_headroom_t7 rows at every corner
     - Met. N decision at 1 mV 1.12 ns worst (ss_cold, extracted), tap 7 margin 93 mV at sf_cold (extracted). preamp_cm_n was taken off the pending list.
   * - V3
     - The model was an ideal quantizer. Its taps came from an equal ladder and its offsets from a symmetric schematic slice, so its linearity record would show a DNL near 0.02 LSB where mismatch gives about 0.2 LSB, and the agreement row compared ideal taps with a nominal core.
     - medium
     - Each threshold is a parameter of the model (tap plus offset). The model bench takes the taps from a DC run of the extracted array and the offsets from the array's own bench, and the linearity and spectrum records run once for each corner's nominal thresholds and once for each sample of the 200-sample threshold run.
     - model_agreement row at every corner; ``make model-linearity`` and ``make model-spectrum``
     - Met. The model's thresholds lie within 1.0 mV of the core's at every corner (model bench, extracted array and model). Over the 200 samples of the earlier design at sf_cold the worst DNL is 0.31 LSB and the worst INL 0.215 LSB (doc/model_records.md); those records were not run again on the present slices.
   * - V4
     - The CPU budget did not add up once the array is extracted.
     - medium
     - Each threshold search brackets its ideal tap by +-16 mV in 5 halvings, and searches again over +-128 mV in 8 halvings only when a result lands on the bracket's edge, so an error is never clipped (benches/threshold_search.sp prints wide_searches). Each step is a transient with its clock edge at 0.3 ns that ends once the slice under search has decided, within 10 ns (S4). Both brackets end on the same 1 mV grid, so the narrow first bracket changes no result, and it replaced +-32 mV in 6 halvings once the CI run showed 6 of 560 results beyond 14.5 mV. The model bench narrows the first bracket to +-8 mV in 4 halvings, since it runs with no mismatch. The threshold and array benches share that search.
     - datasheet table of CPU time per bench; wall time of .ci/run
     - See the datasheet's verification section.

5 Layout cases
==============

The cases found while drawing and extracting the array are given in the table below. Each is described in doc/layout_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - A1
     - The extracted array read -4.5 mV (P) and +2.5 mV (N) of systematic threshold error at tt and -9.5 mV at tap 1 at ff_hot, against at most 1.5 mV on the schematic, because CK ran beside OB in the P tile and several N latch nodes were loaded unequally.
     - high
     - Both tiles re-routed so that each side of every matched pair sees the same neighbours, with supply tracks between clocks and matched nodes.
     - array_systematic row of signoff/atrex_array.toml at its four corners
     - Met, 1.5 mV worst (tt and ff_hot, array bench, extracted).
   * - A2
     - A via3 painted below Magic's contact size gets no cut and no DRC error, which left the taps unconnected.
     - medium
     - via3 painted at 0.32 um.
     - LVS of signoff/atrex_array.toml
     - Met.

6 Second review of the built converter
======================================

The converter with the drawn array, the model, the encoder flow and the datasheet was reviewed again by reading its netlists, benches and documents and by running its noise bench with the slices moved to the end taps. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - The noise bench held the P slice at tap 2 and the N slice at tap 5. With VIN at tap 1 at fs, 1.7 V, 85 C and res low, the tap 1 pair was 78 mV out of saturation, the P gain 0.70 and the noise estimate 1.60 mV.
     - high
     - fs_hot became the fifth corner of every row. The noise and gain rows are taken at tap 1 (P) and tap 7 (N), with the bench replicas taken from the slice netlists. The P slice's nfet diode loads went from 2/2 um to 4/2 um, which lowers its output common mode by about 120 mV at fs_hot (doc/slice_notes.md 3.12).
     - comparator_noise, pair_headroom_t1, preamp_gain_p and preamp_gain_n, preamp_tau_skew and vin_load at five corners; threshold rows on the extraction at five corners; tail_headroom at ss_cold and sf_cold
     - Met. comparator_noise 0.73 mV worst (P slice at tap 1, fs_hot, schematic), pair_headroom_t1 38 mV worst (fs_hot, extracted), tail_headroom 181 mV (ss_cold, extracted), preamp_tau_skew 0.13 ns, vin_load 0.23 pF (extracted), threshold rows 19.7 mV worst (tap 7, sf_cold, extracted, 20 samples at five corners). preamp_gain_p is out of reach at tap 1 (1.25 at fs_hot). The P latch slowed at the lower common mode (S5).
   * - E2
     - The model sampled VIN at the CLK edge, while each slice decides on VIN as it stood some time after the edge, and the P and N slices at different times.
     - medium
     - benches/aperture.sp finds the sampling delay of the tap 1 P slice and the tap 7 N slice with 63 mV/ns ramps through the 200 ohm source. The model samples at CLK plus T_SAMPLE_P or T_SAMPLE_N, which the model bench measures in its own transistor run at each corner and loads.
     - sampling_skew and sampling_measured rows at five corners; the model bench's crossing_delta_ps
     - Built. sampling_skew misses the 0.2 ns at every corner, 0.26 ns to 0.68 ns (aperture bench, extracted), and is listed (F1). The model's flip times on the same ramps lie within 79 ps of the core's, and its thresholds within 1.0 mV (model bench).
   * - E3
     - The pending list quoted tap 2 figures for the tap 1 crossing and wrong shortfalls for the attempts, the datasheet said that every row was met, doc/crossings.md kept a bias row that had left the pending list, and the slow ramp sampled tap 4 exactly in conversion 77.
     - medium
     - Each statement was corrected. The slow ramp starts 0.4 of a clock period late, so every sample lies at least 0.5 mV from a tap.
     - reading the pending list against the runs it names; slow_ramp_dnl
     - Fixed. slow_ramp_dnl 0.043 LSB (tt, extracted).

7 Review of the plan for power-down, the drawn bias and clock generator, and a fifth corner
===========================================================================================

One reviewer read the specification and the changed plan with the landed netlists and recomputed its budgets. The findings are given in the table below. Power-down is built. The bias and the clock generator are not drawn yet, so their power-down devices are simulated as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - A fifth corner takes CI from 28.5 minutes to about 35 on the slower of two machines, and a whole-converter power-down bench with two releases at every corner adds about 48 CPU minutes more.
     - high
     - Each threshold search step ends once its slice has decided, on the same 1 mV grid and samples, and its operating point starts by gmin stepping with KLU (doc/bench_notes.md 2.11). Power-down is to be covered on the clock generator and the encoder alone, with one release a corner on the whole converter.
     - datasheet table of CPU time per bench at five corners; wall time of .ci/run
     - Open. Power-down is covered in each phase of CLK on the clock generator with its array (pd_clock bench) and in Icarus, with one PD release a corner on the whole converter (powerdown bench). .ci/run took 30.5 minutes on the 8 cores of this machine with 213 CPU minutes (clean clone of commit 19163f7), against 30 minutes. The threshold bench, unchanged, took 32 s to 55 s a run here against 16 s to 21 s in the earlier CI run, and the power-down logic made the whole-converter benches about 1.6 times longer (doc/datasheet.md section 14). Listed as ci_time.
   * - P2
     - A two-flop synchroniser would release the encoder 20 ns to 40 ns after PD falls, while the bias needs 0.08 us to 0.15 us from zero current, so the first codes read 7 whatever VIN is.
     - high
     - The registers stay in reset for 16 CLK cycles after the synchronised release, in the encoder and in the model.
     - power-down bench with VIN at 0.55 V at every corner
     - Met. The encoder releases PD through two flip-flops on CLK rising and then holds its input register for 16 more cycles (rtl/atrex_encoder.sv), and the model does the same. The power-down bench alternates VIN between 0.55 V and 1.25 V after one PD release and reads no wrong code and no unknown bit at five corners, with the first correct code 0.375 us after PD falls. The bias settles 0.24 us after a PD release at fs_hot (startup bench), inside the 0.355 us to the input register's release by a factor of 1.5 rather than the planned two. The encoder testbench covers PD in every phase of CLK and with RST_N in Icarus. A release of RST_N after PD is a plain reset with no count (doc/encoder_notes.md).
   * - P3
     - The plan gave no resizing that saturates the tap 1 pair at fs_hot with L = 0.35 um.
     - high
     - The plan names the levers that keep L (pair width, load width, P tail current, a lower P common mode paid for by the nfet latch's decision time), judged at tap 1 against the tail margin at tap 3, both time constants and the VIN load. The wider loads were kept, three further attempts aimed at the gain are recorded (doc/slice_notes.md 3.13), and the latch was resized for the lower common mode (3.16).
     - as E1, with the aperture and decision benches
     - Met for the tap 1 headroom (38 mV at fs_hot, extracted) with the noise, tail, time constant and VIN load rows. The lower common mode costs the P latch its speed, and decision_time and sampling_skew are listed.
   * - P4
     - With VBP forced to VDD and VBN to VSS, the start-up sense pfet turns fully on and drives its pull-down against the power-down pull-up.
     - medium
     - Disable the start-up with a switch in series with its pull-down path.
     - pd_supply_current at ff_hot on the extracted bias
     - Met on the schematic bias. An nfet in series with the start-up pull-down, gated by the inverse of PD, opens the start-up branch in power-down, and the bias then draws 32 nA at ff_hot and 17 nA at fs_hot (startup bench). The whole converter draws 5.62 uA at ff_hot and 9.91 uA at fs_hot in power-down (powerdown bench). The planted fault tests/faults/startup_switch_polarity.patch drives that switch with PD itself and fails bias_startup. The bias is not drawn yet, so the extracted bias is not run.

8 Third review of the built converter
=====================================

The converter after the P slice's mend at fs_hot was reviewed by reading its netlists, benches, configurations and pending list, by a clean-clone CI run and by decks on the extracted array, and a trial on the schematic compared the present P latch with a pfet latch. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - The P preamp's output common mode of 0.63 V to 0.70 V leaves the P slice's nfet StrongARM about 0.15 V of overdrive at ss_cold, so it decides 1 mV in 2.39 ns there, samples VIN 0.29 ns to 0.71 ns after the N slice, and a 64-conversion ramp at 200 MS/s at ss_cold gives a 1 LSB error. The README said that each latch sits where its preamp's common mode gives it the most overdrive.
     - high
     - Two P latches were judged on the same rows at five corners with three recorded attempts each: the nfet StrongARM on CK with lighter X nodes (doc/slice_notes.md 3.19 to 3.21) and a pfet StrongARM on CKB (3.22 to 3.24). The nfet latch with the smallest resets is kept (3.27). ``make rate`` finds the highest clean clock rate at each corner. The README names each slice's latch and the reason.
     - decision_time and sampling_skew at five corners, extracted; ``make rate``
     - Open. Neither latch meets decision_time and sampling_skew together with the noise row, the threshold checks and, for the pfet latch, L1, after three recorded attempts each (doc/slice_notes.md 3.27). The kept nfet latch decides 1 mV in 2.36 ns at ss_cold and samples 0.26 ns to 0.68 ns after the N slice (decision and aperture benches, extracted), and both rows are listed. The 64-conversion ramp is clean up to 250 MS/s at four corners and up to 150 MS/s at ss_cold (``make rate``, datasheet section 10). The README names each slice's latch and why.
   * - F2
     - The noise bench referred the latch's noise to VIN by the preamp's DC gain with the latch in reset, which misses the latch's kick and its share of the preamp's charge, by a factor of up to two.
     - high
     - The noise bench bisects the VIN threshold of each end-tap slice with a 10 mV threshold shift of one latch input device and without it, in both signs, and refers the latch part of the noise by that effective gain (benches/effective_gain.sp, doc/slice_notes.md 3.26). If the two signs differ by more than 10 % it prints no noise figure. The latch offset budget of the plan is judged with the same gain.
     - comparator_noise at five corners with effective_gain_p and effective_gain_n printed
     - Met. comparator_noise is 0.68 mV at worst (P slice at tap 1, fs_hot, schematic), referred by effective gains of 1.58 to 1.87 (P) and 3.74 to 5.90 (N) against DC gains of 1.25 to 1.48 and 2.84 to 3.60, and the two signs agree within 1 % for the P slice. The P latch pair's sigma over its effective gain is 2.01 mV to 2.38 mV, inside the plan's 3.2 mV (doc/slice_notes.md 3.21 and 3.26). The search once read a decided latch as undecided at tt and was mended (doc/bench_notes.md 2.15).
   * - F3
     - A ramp sample nearer a tap than its threshold error reads one code off; the documents claimed 0 LSB for any ramp.
     - low
     - Datasheet and README name the ramp benches' 4 mV spacing.
     - none (documents)
     - Done.

9 Review of the plan change for the P latch
===========================================

One reviewer read the plan with a pfet StrongARM on CKB as the P slice's only latch, with the landed netlists and benches, and worked cases by hand. The plan then kept both latches as candidates. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - A pfet latch's firing edge lifts the P preamp outputs toward the tap 1 pair's triode edge, and its reset edge pulls them below the nfet loads' threshold, from where they return slowly.
     - high
     - A pfet latch is kept only if the extraction shows the tap 1 pair saturated through the latch's integration and the P output back within 1 mV of its rest before the next sampling instant at 100 MS/s, at every corner.
     - the decision bench's latch_pair_margin_t1_mv and p_return_ns and the aperture bench's p_return_limit_ns, in the pfet attempts' trees
     - Confirmed. No pfet attempt passes both checks together with decision_time, sampling_skew and the latch budget: the 8/0.35 um pair leaves the pair -30 mV out of saturation at fs_hot and returns 0.3 ns to 0.7 ns late at four corners, and the 4/0.35 um pair passes L1 but misses both rows (doc/slice_notes.md 3.23, 3.24). The pfet latch was not kept.
   * - L2
     - A large pfet latch gate shares the preamp's differential charge and halves the gain that the latch sees, so its offset and noise at VIN grow.
     - high
     - As F2.
     - comparator_noise with the effective gain; threshold rows at five corners
     - Measured. The pfet latch's effective gain stays at 1.5 to 2.4 for gates of 1.4 um2 to 8 um2, so a gate small enough for L1 misses the 3.2 mV latch budget (4.0 mV to 8.7 mV), and 4-sample threshold checks reach 43.1 mV at tap 3 (doc/slice_notes.md 3.22 to 3.24). The kept nfet latch's effective gain is 1.58 to 1.87 against a DC gain of 1.25 to 1.48 (3.21).
   * - L3
     - The benches, the rows and the model assume CK and a P reset level of 0, which a pfet P latch changes.
     - medium
     - The benches, the model's reset level and the clock_skew row follow the latch if the pfet latch is chosen.
     - CI at five corners and the model agreement row
     - Not needed. The nfet latch on CK is kept, so CK, the reset level 1111000 and the clock_skew row stay. The pfet attempts' trees carry the bench changes that their own runs needed.
   * - L4
     - A pfet P latch would leak in power-down through its lvt pair and clocked tail, by hand 9.4 uA to 10.7 uA with the encoder at ff_hot, against the 10 uA budget.
     - medium
     - Measure the array's power-down leakage with the chosen latch before the power-down budget is closed.
     - pd_supply_current at ff_hot
     - Measured with the nfet latch kept. The whole converter draws 9.91 uA from VDD in power-down at fs_hot and 5.62 uA at ff_hot, within 10 uA by 0.09 uA at fs_hot, and 0.058 uA at tt (powerdown bench, extracted array). The pfet P latch, which the review expected to leak more, was not kept, and its leakage was not run.
