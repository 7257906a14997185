# Testbench and build notes

## 1 Design

The converter testbenches are plain ngspice decks run by `signoff`. The ramps feed VIN through 200 ohm, drive CLK and RST_N through kit buffers powered apart from the converter, and load D[2:0] with kit inverters. scripts/ramp_codes.py reads the waveforms that a ramp deck writes and prints its figures. The threshold testbench bisects each comparator threshold inside one ngspice run. The decision testbench fires a P slice at tap 1 and an N slice at tap 7 with 1 mV and 0.1 mV of input, and the noise testbench estimates the preamp and latch noise of both slice types. The notes below record the failures met while writing them, with the cause and the fix.

## 2 Notes

**2.1 The first ramp took 5 minutes for 64 conversions.** The transient step was capped at 20 ps, which forced about 69,000 steps through some 500 transistors at about 4 ms each. The cap is now 200 ps and ngspice's truncation error control sets the step at the clock and latch edges. At tt the 64-conversion ramp takes about 1 minute and the 250-conversion slow ramp under 4, against about 19 minutes before. At ff_hot the delay from CLK falling to the first slice output leaving its decision reads 0.779 ns with the 200 ps cap and 0.796 ns with a 20 ps cap, so the coarser run errs 17 ps low, on the safe side of the hold margin.

**2.2 A ramp whose samples fall on the taps reads a code error of 1.** The first 50 MS/s ramp stepped 12.5 mV per conversion from 0.5 V, so every eighth sample lay within 0.1 mV of a tap and any offset flipped its code. The error figure was 1 LSB at tt and carried no information. The ramp now starts 4.2 mV higher, so a sample lies at least 4.2 mV from every tap, and the figure reads 0 unless a threshold moves by more than that.

**2.3 Netlist .meas results were not visible in the control block.** The first power testbench put its .meas lines in the netlist and computed the total in the control block, which ngspice rejected because those measures run only after the control block ends. The measures are now control-block meas commands on vectors of supply power.

**2.4 Yosys reported the encoder outputs as undriven.** The synthesis script ran `check -assert` after mapping to kit flip-flops without reading the kit's Liberty for cell pin directions, so Yosys saw no driver on code[2:0] and stopped the build. The script now reads the Liberty with `read_liberty -lib` before synthesis, and the check passes.

**2.5 Values made in one analysis were gone after the next.** The first noise estimate of the latch read its node capacitances after a later .ac had run, and ngspice reported no such variable, which voids the run. A vector made by let belongs to the plot that is current at the time, and every analysis makes a new current plot. Each value that a later step needs is now copied into a control variable with set right after it is made.

**2.6 A missed edge must not read as a fast decision.** ngspice leaves no value behind when a measure fails in a fresh plot, and keeps the old value when the name already exists there. The decision testbench sets each measured time to 1 s in the transient's own plot before measuring it, so a missed edge gives 1e9 ns, and a Q edge before its clock edge gives the same. The 0.1 mV edges and every QB edge are measured under their own name, listed in the bench's may_fail, so a missed one prints 1e9 ns and leaves the 1 mV Q figures standing, while a missed 1 mV Q edge voids the run. QB is among them because the extracted N slice at tap 7 sits about 1 mV above its tap at tt, ff_hot and fs_hot, so its QB never falls with 1 mV of input.

**2.7 The replica .noise run was aborted.** The drain noise of the latch replica pair was first run with its gate source at DC only, and ngspice aborts a .noise whose input source has no AC value. The replica gate sources now carry an AC magnitude of 1, which only the replicas see.

**2.8 The out-of-reach records were read as file names.** The first out_of_reach list of the preamp_gain_p row held one sentence for each attempt, and the sign-off run of signoff/atrex.toml reported an error for each, since every entry must name a file of the project. The list now names the three attempt patches in sweeps/attempts/, whose figures and verdicts are in doc/slice_notes.md.

**2.9 The corner cases of the model records found no corner.** scripts/model_records.py first read each corner's taps and offsets from run.log in the model bench's run folders, but a command bench writes its output to command.log, so `make model-cases` stopped on a folder with no corner run. It now reads command.log.

**2.10 The headroom bench cannot run on the schematic.** benches/headroom.sp probes the extraction's flat node names (xslice1_csp), so on the schematic its operating point fails on a missing node. `make attempt-NAME` renames those probes to the schematic's names (xslice1.csp) in its copy of the tree and checks that none are left, and a patch that leaves the array alone runs with ATTEMPT_VIEW empty on the drawn array.

**2.11 The threshold bench spent half its time on operating points and read some P slices before they had decided.** Each of the 37 steps of a threshold run (35 search steps and 2 repeats) ran a fresh operating point and a 3.3 ns transient, and read T against half the supply at 3.3 ns. ngspice's statistics for one run at tt showed about 300 Newton iterations in each step's operating point against about 300 in its transient. The operating point first spent 100 iterations that never converged and then converged by dynamic gmin stepping, which zeroes every node before it starts, so the first attempt bought nothing. benches/threshold_search.sp now sets noopiter, which goes straight to gmin stepping, and KLU, which factors the matrix in about half the time. Each step's transient stops with `stop when` as soon as T and the complement QB of the slice under search stand at opposite valid levels (10 % and 90 % of VDD), and runs to 10 ns otherwise, short of the clock's fall at 10.4 ns. A slice still undecided at 10 ns ends the run with no figures. The transient is given a 33 ps step and a 66 ps largest step, so ngspice takes exactly the time points of the old 3.3 ns read, and the grid, the bisection, the seeds and the sample are unchanged. The run prints latest_decision_ns, the latest decision of all its steps.

Checking QB showed that 3.3 ns was too early for the P slices at the slow corners. In the core CK rises at about 1.6 ns at ss_cold, and a P latch with 1 mV to 2 mV of input then takes about 2 ns to regenerate, so sample 1 at ss_cold had 12 steps, all on taps 1 to 3, that decided between 3.34 ns and 3.80 ns. In five of them T was still between 0.22 V and 0.81 V at 3.3 ns, under half of 1.7 V, so the old deck read low where the latch went on to decide high, and read taps 1 to 3 that sample 1 mV to 2 mV high. The latest decisions reach 4.0 ns at ss_cold and sf_cold, so a 3.3 ns read has no margin there.

The figures of the two decks were compared on the same samples, on the tree before the P slice was resized (commit 030fdbc), from `signoff sim signoff/atrex.toml threshold --corner tt,ss_cold,fs_hot --samples 4` and `--corner sf_cold,ff_hot --samples 2` (extracted array). Every error_tN_mv and repeat_flips is equal at tt samples 1 to 4, fs_hot 1, 3 and 4, sf_cold 1 and 2 and ff_hot 1 and 2. At ss_cold samples 1 to 4 and fs_hot sample 2 only taps 1 to 3 differ, by 1 mV or 2 mV, and each of those runs has decisions after 3.3 ns. `signoff sim signoff/atrex.toml model --corner tt` and `signoff sim signoff/atrex_array.toml array --corner tt` print the same figures as before.

The CPU time of one run is given below for sample 1 at each corner, with the deck that signoff kept for that run given to `ngspice -b` alone under /usr/bin/time, old and new one after the other. The machine was shared, so single times vary by about 15 %, and a second pair at fs_hot gave 20.8 s and 13.8 s. Over the whole runs above, signoff's user time fell from 355 s to 228 s for the 12 runs at tt, ss_cold and fs_hot and from 139 s to 76 s for the 4 runs at sf_cold and ff_hot.

| corner | old (s) | new (s) | new / old |
|---|---|---|---|
| tt | 36.3 | 23.9 | 0.66 |
| ss_cold | 30.4 | 20.5 | 0.67 |
| sf_cold | 32.9 | 22.6 | 0.69 |
| ff_hot | 24.2 | 17.0 | 0.70 |
| fs_hot | 21.3 | 17.0 | 0.80 |

**2.12 A threshold shift set by alter removed the corner's own shift.** The first effective gain search (benches/effective_gain.sp, commit 3c6d940) set delvto of the latch device on DIN to +10 mV, 0 and -10 mV outright. The kit's device subcircuits already carry the corner's VTH0 shift in delvto (models_fet.spice, swx_vth), so one latch device lost it. With no shift the thresholds lay -15.6 mV (P) and +18.2 mV (N) from their taps at ff_hot and beyond the search's 20 mV bracket at ss_cold, sf_cold and fs_hot, while tt, whose corner shift is near zero, read 0.2 mV or less (`signoff sim signoff/atrex.toml noise --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2` on commit 3c6d940, schematic). The search now reads delvto after the operating point, adds each shift to it, and puts it back at the end. The thresholds with no shift then lie within 0.3 mV of the taps at the five corners (doc/slice_notes.md 3.26).

**2.13 Above about 200 MS/s the ramp figures mix decisions and resets.** scripts/ramp_codes.py counts a slice output edge as a decision when it falls in the half period after CLK rising and as a reset when it falls in the half period after CLK falling. Once the latest decision takes longer than half a period, its edge lands after CLK falling. t_decide_ns then leaves it out, and hold_margin_ns reads it as the first reset. In `make rate` on commit 3ef5266 (extracted array) this happened at 250 MS/s at tt and fs_hot and at 200 MS/s and 250 MS/s at ss_cold, where the earliest edge after CLK falling came 0.13 ns or less after it against 1.0 ns to 1.3 ns for a reset, and the hold margin read -0.18 ns to -0.47 ns. At tt those late decisions still reached the input register before its clock leaf fell, so the codes were right. The hold margin and latest decision of such a run are not the hold margin and latest decision of the converter. The highest clean rate rests on the codes alone.

**2.14 The ramp decks named a clock leaf that the encoder lost.** With the power-down logic, the encoder flow's clock tree puts all seven input register flip-flops on one leaf, so the routed netlist has CLK_LEAF1 alone (`make flow encoder` after merging the PD port). benches/ramp.sp and benches/ramp_fast.sp still wrote v(xdut.xencoder.clk_leaf2), and ngspice ended the ramp run at tt with "no such vector xdut.xencoder.clk_leaf2", so no ramp figure was made. Both decks now write clk_leaf1 only. The decks name each leaf, so they must follow the leaf list in the routed netlist's header whenever the tree changes.

**2.15 The effective gain search read a decided latch as undecided.** In the first whole CI run with power-down (.ci/run on a clean clone of commit 9011671), the noise bench printed no figure at tt, so comparator_noise, the gain rows and preamp_tau_skew had no value there. The search stops each step with `stop when v(decided) > 0.8 VDD` and then required the last point to lie above the same level. The run's deck, with one echo added to print that point at every step, passed, and its last points came as close as 1.4409 V to the 1.44 V level, so the failure rests on the last digits of where the stop lands, which the echo moved. A step now counts as decided once Q and QB of both slices stand more than half the supply apart, and a run that stops before 0.4 ns, where no latch can have fired after the 0.2 ns clock edge, is made again. `signoff sim signoff/atrex.toml noise --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 5` then gives every figure at the five corners.
