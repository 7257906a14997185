# Comparator array layout notes

## 1 Design

The comparator array is drawn by layout/atrex_array.tcl from the kit's Magic device generators. Each slice is one tile cell (atrex_slice_p, atrex_slice_n) in which every device is a row of single-finger generated devices with their own guard rings. Every matched pair (input pair, diode loads, latch input pair and both cross-coupled pairs) is an ABBA row with a shorted dummy finger at each end. Those dummy fingers sit inside the tile cells but outside the slice netlists, and LVS drops them. The P input pair sits in its own n-well, tied to its body net. The ladder is a column of ten res_high_po bars of W = 5.73 um turned to lie along x, with a shorted dummy bar at each end, so the chain snakes and the odd taps join on the right. The tiles stand in tap order in one row between two dummy tiles, and the bus tracks run on metal 3 below the row, with VSS between the clocks and every analog line. The taps drop from the ladder to their tracks on metal 4.

`make layout` writes build/layout/atrex_array.gds and doc/atrex_array.png (drawn by scripts/plot_layout.py from that GDS). signoff/atrex_array.toml runs DRC, LVS and extraction on it, and signoff/atrex.toml simulates the extraction in every bench that holds the array.

## 2 Notes

The problems met while drawing the array are listed below, each with its cause and fix.

**2.1 The ladder's guard rings shorted every tap to VSS.** The first column asked the generator for metal 1 on the left side of each ring (viagl) and then turned the bars by 90 degrees, which moves that side to the top. The tap joints crossed the rings' metal 1 there, and LVS found every tap on the substrate net. The bars now ask for metal 1 on the side that ends up on the left (viagb).

**2.2 The taps never reached the slices.** LVS found the ladder merged into one resistor and every VREF gate on a net of its own, while DRC was clean. The via3 of the tap jogs was painted as a 0.28 um contact, which is too small for Magic to place a 0.2 um cut with its border, so Magic wrote no cut and no rule flagged it. via3 is now painted at 0.32 um.

**2.3 The headroom bench lost its operating point on the extraction.** The bench copies the tail and drain voltages of slices 1 and 7 into replica devices through controlled sources, whose nodes were written as hierarchical names (xslice1.csp). On the flat extraction those names are new, unconnected nodes. The tiles now label CSP, CSN and DIN, and the bench names the extraction's flat nodes (xslice1_csp).

**2.4 The extracted array had a systematic offset of 4.5 mV that the schematic did not have.** With the first routing (commit 5b7f95d), the array bench read -4.5 mV on taps 1 to 3 and +2.5 mV on taps 4 to 7 at tt on the extraction, and -9.5 mV on tap 1 at ff_hot, where the same bench reads at most 1.5 mV on the schematic (section 3). The devices of both sides of every pair matched in the extraction. Its wiring capacitance did not: in the P tile CK ran beside OB in one routing channel and coupled 1.15 fF to OB against 0.13 fF to OA, and in the N tile OA carried 0.82 fF more than OB, Q 2.1 fF more than QB, and CKB coupled 0.45 fF to QB against 0.04 fF to Q. Trial capacitors added by hand to copies of that extraction, which are not kept in the project, pointed at the CK coupling as the main cause in the P tile and at several latch nodes together in the N tile. Both tiles were re-routed for symmetric coupling (2.5).

**2.5 Symmetric routing of the tiles.** In the P tile the two tracks of every matched pair now run side by side in each channel, with a supply track on each outer side and VSS between CK and OB, so the strips that reach one side cross the same tracks as those of the other. In the N tile the inverter gates share one track, Q and QB leave on mirrored risers, CKB enters at the latch column's centre behind a VDD shield, and DIN and DREF are shielded from the latch tracks. The extracted wiring capacitance of each P pair now differs by 0.06 fF (DIN, DREF) to 0.23 fF (OA, OB), and CK couples less than 0.05 fF to any matched node of either tile. The array bench reads at most 1.5 mV on the extraction at all four corners (section 3). Two asymmetries are left in the N tile and are listed here because they were not removed: DIN carries about 2.1 fF more than DREF (mostly to VDD, since DIN's tracks span the outer ABBA fingers), and X2 couples about 0.5 fF more to TL than X1 does.

**2.6 Faults met while drawing the tiles.** The first P tile left one latch gate floating, because a gate wire was joined in metal 1 to a spot that held only a via2, and it broke the via spacing where two gate wires landed side by side on one track. The first N tile drew its tail at a quarter of its width, because the finger width was divided by nf twice, and it shorted DIN to DREF where a track ran under the gate contacts of the other side's fingers. Both tiles met licon spacing errors where two guard rings of different heights shared an edge, since the generators place their tap contacts out of step. Each was fixed in the tile's own routine, and the generator traps behind them are written beside the device routine (a lone finger at L = 0.15 um has a 0.44 um pitch, and a device with gate contacts on one side only has a shorter ring on the other).

**2.7 The P diode loads were widened for the tap 1 headroom.** The P slice's nfet diode loads went from 2 um to 4 um at L = 2 um (doc/slice_notes.md 3.12). The tile keeps the load row's ABBA order, two fingers a side and a shorted dummy finger at each end, and each finger is now 2 um wide instead of 1 um. The row and every row above it move up by 1 um, so the P tile is 27.8 um by 56.1 um, and the array keeps its outline of 324.7 um by 97.6 um, which the ladder column sets. The input pair, its own n-well on VDD and its dummy fingers are unchanged. `signoff run signoff/atrex_array.toml` ends SIGNOFF PASS on commit 5b2d48d, with DRC, LVS, extraction, the array row and the planted LVS fault caught.

**2.8 The P latch input pair was redrawn at 12/0.35 um.** The P slice's latch input pair went from 8/0.5 um to 12/0.35 um and its clocked tail from 4 um to 6 um (doc/slice_notes.md 3.16). The latch row keeps its ABBA order with two fingers a side and a dummy at each end, each finger now 6 um wide, and the clocked tail is one 6 um finger, as tall as the pair's fingers so that the channel above clears both. The rows above move up by 2 um, so the P tile is 27.8 um by 58.1 um, and the array keeps its outline of 324.7 um by 97.6 um. `signoff run signoff/atrex_array.toml -j 2` ends SIGNOFF PASS on commit 4adcb73, with DRC, LVS, extraction, the array row (at most 1.5 mV, at tt, ff_hot and fs_hot) and the planted LVS fault caught.

The extraction shows where the P latch loses its speed. OA and OB each carry about 22 fF of wiring, 8 fF of it between the two, and X1 and X2 about 14 fF each, where the gates and junctions on OA come to an estimated 15 fF from their areas. The OA and OB tracks run in three channels (c3 to c5) out to the output inverters and the reset switches at the right of the latch rows, and lie side by side over that length as matched tracks. Shorter OA, OB, X1 and X2 tracks are expected to speed the latch further (doc/slice_notes.md 3.16).

**2.9 The P latch was re-routed for shorter, wider-spaced OA, OB, X1 and X2.** The reset switches and the output inverter pfets left the row of the pfet cross-coupled pair for a row of their own above it. That row holds the inverter pfet of OA at its left end, the four resets (xr3, xr1, xr2, xr4) in the middle and the inverter pfet of OB at its right end, and it spans no more than the cross-coupled rows. The resets face up, so their gates reach CK in a new channel (c6) above the row, between VDD tracks, and CK no longer runs in the channel of the cross-coupled gates (c4). The inverter pfets face down, so their gates land on OA and OB in c5 and their outputs in c6. The OA and OB tracks therefore end at the cross-coupled rows in c4 and c5, and in c3 they reach only the inverter nfets, which now sit 0.6 um from the nfet cross-coupled row instead of 1.9 um. In every channel OA and OB are three track pitches apart and two from their shields, and X1 and X2 two pitches apart, against one pitch (a 0.18 um gap) before. The OA, OB, X1 and X2 risers moved from 0.4 um and 1.2 um off the latch axis to 0.8 um and 2.0 um. Q and QB climb to c6 right of the latch rows, and a second CK riser goes up from c2 beside them. The ABBA rows, their dummy fingers, the device sizes and the input pair's own n-well are unchanged. The P tile is now 27.8 um by 70.1 um, and the array keeps its outline of 324.7 um by 97.6 um. The patch is sweeps/attempts/tile_short_latch.patch, made against commit 9173b23.

The wiring capacitance of the tap 1 slice's latch nodes in the extraction of `signoff run signoff/atrex_array.toml -j 2` (netlists/atrex_array.spice of that run, summed over every capacitor on the net) is given in the table below, before (commit 9173b23) and after the re-route.

| net | before (fF) | after (fF) |
|---|---|---|
| OA, total | 21.89 | 15.38 |
| OB, total | 22.12 | 15.21 |
| OA to OB | 8.02 | 4.15 |
| X1, total | 13.81 | 12.54 |
| X2, total | 13.63 | 12.01 |
| X1 to X2 | 2.95 | 1.68 |
| CK, whole array | 92.1 | 100.6 |

The run ends SIGNOFF PASS, with DRC, LVS, extraction, the array row (1.5 mV at tt, ff_hot and fs_hot, 0.5 mV at ss_cold and sf_cold, as before) and the planted LVS fault caught. The largest remaining couplings of OA are to VSS (4.95 fF), OB (4.15 fF), VDD (2.93 fF) and X1 (2.52 fF), and the extraction does not separate how much of the OA to OB and OA to X1 part lies inside the cross-coupled rows, where the gate of each finger and the m1 strips of its source and drain sit 0.2 um apart. Three asymmetries are left. X1 carries 0.53 fF more than X2, mostly to VSS. CK couples 1.6 fF to QB and 0.04 fF to Q, because its new riser runs 1 um from the QB riser, which loads the two output inverters unequally but does not reach OA or OB (CK to OA and OB is 0.04 fF). CK carries 8.5 fF more over the array, from its c6 tracks and the second riser in each P tile. A first cut of the re-route that also put OA and OB below X1 and X2 in c3 failed LVS, with the drains of the latch pair on the nets of OA and OB. In that order the latch pair's X hooks rising from below span the same heights as the OA and OB hooks coming down from the cross-coupled drains, so two of them can meet where their x positions coincide, which is the likely cause. c3 keeps X1 and X2 nearest the latch row.

**2.10 The P latch resets were drawn at the kit's smallest width.** The four reset switches of the P tile went from 1 um to 0.42 um at L = 0.35 um (doc/slice_notes.md 3.21). The reset row keeps its order (xr3, xr1, xr2, xr4) between the two inverter pfets, whose rings set the row's height, so no channel moves. The extraction puts OA at 15.23 fF of wiring and X1 at 12.39 fF, against 15.38 fF and 12.54 fF before. `signoff run signoff/atrex_array.toml -j 2` ends SIGNOFF PASS on the tree of that note, with DRC, LVS, the array row (1.5 mV at worst) and the planted LVS fault caught.

**2.11 Recorded attempt: the P latch drawn as a pfet StrongARM on CKB.** The P tile keeps its five rows and channels, and the device types and supplies above the loads change with the latch (doc/slice_notes.md 3.22). The latch input pair (16/0.5 um, two 8 um fingers a side in ABBA with a dummy at each end) and the clocked tail (one 8 um pfet finger, as tall as a pair finger) each sit in their own n-well on VDD. The row above holds the pfet cross-coupled pair in ABBA with its dummies and the two inverter pfets, 0.3 um apart so that their wells merge. The row above that holds the nfet cross-coupled pair, and the top row the four nfet resets between the two inverter nfets, with their gates on CKB in c6. Channels c3 and c4 carry VDD shields and c5 and c6 VSS shields, the VDD riser on the right now reaches c3 and c4 and the VSS riser on the left c5 and c6. DREF is labelled beside DIN for the decision bench's probes. The array's CK track, port and label are gone, and the P tiles drop their clock to the CKB track. `signoff run signoff/atrex_array.toml -j 2` on commit 34b44f9 ends SIGNOFF PASS, with DRC, LVS, extraction, the array row (1.5 mV at worst, at ff_hot) and the planted LVS fault caught. In the attempt's tree the fault patch tests/faults/array_taps_crossed.patch was regenerated at its new line numbers with the same slip.

**2.12 The P latch rows for the smaller latch gates.** The two further attempts on the pfet P latch (doc/slice_notes.md 3.23 and 3.24) change only the sizes in draw_slice_p, and the rows, channels and ABBA orders of 2.11 are kept. Attempt 3.23 draws the latch pair as two 4 um fingers a side at L = 0.35 um and the clocked tail as one 4 um finger, and attempt 3.24 draws two 2 um fingers a side, a 2 um clocked tail and the P diode loads as two 2.5 um fingers a side. The clocked tail stays as tall as a pair finger, so the channel above clears both. The array keeps its outline, which the ladder column sets. `signoff run signoff/atrex_array.toml -j 2` ends SIGNOFF PASS on both, commit 95b0107 and afe3832, with DRC, LVS, extraction, the array row (0.5 mV at every corner on 95b0107, at most 1.5 mV, at tt on afe3832) and the planted LVS fault caught.

## 3 Figures

The array's nominal threshold errors on its own bench (benches/array.sp, bench bias and clocks, no mismatch, 1 mV search step) are given in the table below. The first four rows come from `signoff sim signoff/atrex_array.toml array` at commit 5b7f95d, with `--schematic` for the hand-written netlist, on the first-cut slices (P pair n-well on its source, 4 um P latch pair) and that commit's search (5 ns steps). The last five rows come from `signoff run signoff/atrex_array.toml` on commit 5b2d48d (extracted), with the 4 um P diode loads (2.7). On commit 4adcb73, with the 12/0.35 um P latch pair (2.8), the same run reads 1.5 mV at tt, ff_hot and fs_hot and 0.5 mV at ss_cold and sf_cold. The re-routed P tile (2.9) reads the same.

| corner | netlist | taps 1 to 3 (mV) | taps 4 to 7 (mV) | worst (mV) |
|---|---|---|---|---|
| tt | schematic, first cut | -0.5 to -1.5 | -0.5 to 0.5 | 1.5 |
| ff_hot | schematic, first cut | -1.5 | -0.5 to 0.5 | 1.5 |
| tt | extracted, first routing | -4.5 | 2.5 | 4.5 |
| ff_hot | extracted, first routing | -9.5 to -4.5 | 2.5 | 9.5 |
| tt | extracted | 0.5 | 1.5 | 1.5 |
| ss_cold | extracted | 1.5 | 0.5 | 1.5 |
| sf_cold | extracted | 0.5 | 0.5 | 0.5 |
| ff_hot | extracted | 1.5 | 1.5 | 1.5 |
| fs_hot | extracted | 2.5 to 3.5 | 1.5 | 3.5 |
