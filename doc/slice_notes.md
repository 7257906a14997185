# Comparator slice design notes

## 1 Design

Each slice is a diode-loaded preamp with a 20 uA tail, a StrongARM latch of the opposite polarity and two output inverters, 20 devices in all. The P slice's input pair has its n-well on VDD, its nfet diode loads are 4/2 um, its latch input pair is 12/0.35 um, its clocked latch tail is 6/0.15 um and its four reset switches are 0.42/0.35 um (3.21). The notes below record the problems met while sizing the two slices, with the cause and the fix or the reason for none.

Every figure below comes from the schematic with the real atrex_bias and ladder and a 200 ohm source, from a committed testbench run by `signoff sim signoff/atrex.toml BENCH --corner CORNER`, or by `signoff sim sweeps/crossings.toml BENCH --corner fs_hot` for the fs, 1.7 V, 85 C, res low crossing before it became the lock's fifth corner. The headroom figures of section 2 and 3.12 and the decision figures of section 2 and 3.16 are the exception, since the headroom and decision benches simulate the extracted array. Each figure names its bench and corner. The first cut also quoted load sweeps, latch offsets and regeneration times from development decks that are not kept in the project. Those figures are withdrawn, and the decision times now come from the decision bench.

## 2 Slice figures

The figures of the present slices are given in the table below. The noise bench holds the P slice at tap 1 and the N slice at tap 7, each with VIN at its own tap, and runs on the schematic. The headroom bench runs the whole core with the extracted array and VIN at each tap. The decision bench times the P slice at tap 1 and the N slice at tap 7 of the extracted array, with kit-buffer clocks. All come from the CI run on commit 19163f7 (.ci/run on a clean clone, `signoff run signoff/atrex.toml`), with the short latch wiring of 3.17 and the smallest resets of 3.21.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot | bench |
|---|---|---|---|---|---|---|
| P preamp gain, tap 1 | 1.43 | 1.35 | 1.48 | 1.48 | 1.25 | noise |
| N preamp gain, tap 7 | 3.25 | 2.89 | 2.84 | 3.55 | 3.60 | noise |
| P output common mode (V) | 0.65 | 0.66 | 0.63 | 0.65 | 0.70 | noise |
| P noise, preamp part (mV rms) | 0.43 | 0.40 | 0.37 | 0.48 | 0.53 | noise |
| P noise, latch part (mV rms), by the effective gain | 0.26 | 0.17 | 0.19 | 0.45 | 0.42 | noise |
| P noise, total (mV rms) | 0.50 | 0.43 | 0.42 | 0.65 | 0.68 | noise |
| P effective gain | 1.78 | 1.75 | 1.87 | 1.77 | 1.58 | noise |
| N effective gain | 4.82 | 3.84 | 3.74 | 5.80 | 5.90 | noise |
| N noise, preamp part (mV rms) | 0.37 | 0.36 | 0.36 | 0.40 | 0.39 | noise |
| N noise, latch part (mV rms), by the effective gain | 0.09 | 0.08 | 0.09 | 0.11 | 0.10 | noise |
| N noise, total (mV rms) | 0.39 | 0.36 | 0.37 | 0.42 | 0.40 | noise |
| P preamp time constant (ns) | 0.52 | 0.58 | 0.48 | 0.46 | 0.42 | noise |
| N preamp time constant (ns) | 0.53 | 0.54 | 0.42 | 0.50 | 0.55 | noise |
| time constant skew (ns) | 0.00 | 0.04 | 0.06 | 0.04 | 0.13 | noise |
| tap 1 pair VSD - VDSAT (mV), extracted | 327 | 468 | 544 | 158 | 38 | headroom |
| tap 7 pair VDS - VDSAT (mV), extracted | 374 | 236 | 93 | 496 | 401 | headroom |
| P tail VDS - VDSAT (mV), extracted | 468 | 254 | 197 | 682 | 537 | headroom |
| smallest tail VDS - VDSAT (mV), extracted | 200 | 181 | 197 | 211 | 155 | headroom |
| VIN load (pF), extracted | 0.224 | 0.223 | 0.228 | 0.230 | 0.233 | headroom |
| P decision, 1 mV (ns), extracted | 1.65 | 2.36 | 1.45 | 1.22 | 1.45 | decision |
| N decision, 1 mV (ns), extracted | 0.82 | 1.12 | 0.88 | 0.67 | 0.76 | decision |
| P decision, 0.1 mV (ns), extracted | 1.93 | 2.65 | 1.67 | 1.52 | 1.76 | decision |
| N decision, 0.1 mV (ns), extracted | 0.86 | 1.17 | 0.92 | 0.70 | 0.79 | decision |

The P decision at 1 mV misses the 2 ns budget at ss_cold (3.16 to 3.21). The table predates the smaller resets of 3.21, whose figures are given there. The noise bench prints input_noise_mv, the worse of the two slices, with each slice's terms beside it, and tau_skew_ns, the distance between the P and N time constants. The headroom bench prints vin_load_pf, the capacitance of VIN of the whole core with every latch in reset, found from the current in the 200 ohm source at 10 MHz with VIN at each tap and taken at its largest. The decision bench prints decision_1mv_ns, the worse of the two slices' Q edges at 1 mV, with the 0.1 mV edges and the QB edges of the other sign beside it.

The noise figures are estimates, because ngspice has no periodic noise analysis. The preamp part is the preamp's integrated .noise over its gain. The latch part is the noise of the latch input pair integrated on X1, X2, OA and OB, referred to the latch input by the integration gain ("The StrongARM Latch", B. Razavi, IEEE Solid-State Circuits Magazine, 2015) and then divided by the effective gain from VIN to the latch gate during a decision, which the noise bench measures at each corner (3.26). The noise rows of the table above come from the CI run, which divided the latch part by the preamp's DC gain. The noise bench gives the formula and prints its terms.

## 3 Notes

Notes 3.1 to 3.11 were written while the noise bench held the P slice at tap 2 and the N slice at tap 5. Their gains, noise estimates and time constants are tap 2 and tap 5 figures, and their attempts were judged at tap 2. Their patches apply to the tree of their time (before commit 84447b7), whose slices and headroom replicas have since changed.

**3.1 The P preamp cannot reach a gain of 2.5.** The pfet_01v8_lvt pair at L = 0.35 um runs in moderate inversion, so a gain of 2.5 needs an nfet load overdrive near 0.45 V and an output common mode near 0.95 V. The pair's source at tap 1 sits only a few hundred millivolts above its gate, because the kit's pfet_01v8_lvt threshold moves from about 0.12 V (ff_hot) to 0.61 V (sf_cold), so no load size gives 2.5 without pushing the tap 1 pair into triode at ff_hot. With the n-well on VDD (3.3) the gain at tap 2 was 1.80 to 1.99 at the four corners and 1.38 at the fs_hot crossing. The loads of that cut (W = 2 um, L = 2 um) held the common mode between 0.72 V (sf_cold) and 0.76 V (ff_hot) (noise bench cm_p). At tap 1 the same slice read 0.70 at fs_hot, and the loads are now 4 um wide (3.12). The row stays on the pending list, and the threshold rows are held with a small latch offset instead. This holds for the pair at L = 0.35 um only. A pair at L = 1 um reaches the gain at the four corners on the schematic (3.10).

**3.2 The tap 1 pair left saturation at ff_hot.** With the n-well on the source, the tap 1 pair was 91 mV short of saturation at ff_hot and 181 mV at the fs_hot crossing (headroom bench), and the gain at tap 2 fell to 1.15 (ff_hot) and 0.45 (fs_hot) (noise bench). The n-well is now on VDD (3.3), which gives 51 mV of margin at ff_hot. The fs_hot crossing was still 66 mV short on the schematic and 78 mV short on the extraction. The gain of 1.38 and noise estimate of 0.90 mV that were quoted for it there are tap 2 figures. At tap 1, where the short pair sits, the same slice gave 0.70 and 1.60 mV (noise bench at taps 1 and 7, commit 84447b7), which fails the 1 mV row. 3.12 mends it. At the ff, 1.7 V, 85 C crossing the margin is now 31 mV (headroom bench, sweeps/crossings.toml).

**3.3 Recorded attempt: P pair n-well on its source or on VDD.** Tying the pair's n-well to VDD raises its threshold by the body effect, so its source sits higher for the same gate voltage. That gives the pair drain headroom at tap 1 and takes tail headroom at tap 3. Both ties were simulated on the same tree with the first cut's latch (W = 4 um), and the figures are given in the table below (noise and headroom benches, schematic, fs_hot from sweeps/crossings.toml).

| figure | corner | n-well on source | n-well on VDD |
|---|---|---|---|
| P preamp gain | tt | 1.76 | 1.90 |
| P preamp gain | ss_cold | 1.71 | 1.80 |
| P preamp gain | sf_cold | 1.90 | 1.99 |
| P preamp gain | ff_hot | 1.15 | 1.90 |
| P preamp gain | fs_hot | 0.45 | 1.38 |
| tap 1 pair VSD - VDSAT (mV) | tt | 125 | 245 |
| tap 1 pair VSD - VDSAT (mV) | ss_cold | 316 | 403 |
| tap 1 pair VSD - VDSAT (mV) | sf_cold | 390 | 469 |
| tap 1 pair VSD - VDSAT (mV) | ff_hot | -91 | 51 |
| tap 1 pair VSD - VDSAT (mV) | fs_hot | -181 | -66 |
| P tail VDS - VDSAT (mV) | ss_cold | 304 | 249 |
| P tail VDS - VDSAT (mV) | sf_cold | 237 | 192 |
| input noise, estimate (mV rms) | ff_hot | 1.27 | 0.84 |
| input noise, estimate (mV rms) | fs_hot | 2.75 | 1.03 |

The tie on the source is kept as sweeps/attempts/pair_nwell_on_source.patch. `make attempt-pair_nwell_on_source` runs it on the present tree, with the 8 um latch pair and the 10 uA bias branches, and gives the same gains, pair margins and P tail margins as the column above to the last digit shown (build/attempts/pair_nwell_on_source.log), since neither change touches the preamp. The n-well on VDD is kept. It gains at every corner, brings the tap 1 pair into saturation at all four corners, and costs 45 mV to 55 mV of P tail margin, which leaves 192 mV at sf_cold. The threshold comparison, made after the latch change of 3.4, is in 3.6.

**3.4 The latch noise estimate failed the noise row at ff_hot.** The first cut took kT/C of the preamp output node as the latch term, which double counts that node and leaves out the latch. With the latch's own input pair integrating on X1, X2, OA and OB, the P slice read 1.27 mV at ff_hot (noise bench, n-well on the source), 1.22 mV of it at the latch input before the preamp gain of 1.15. The integration is short there (about 48 ps), because the latch pair carries 76 uA at a gm / I_D of 6.5 and X moves only 0.55 V before the inner cross-coupled nfet turns on. The n-well on VDD lifted the gain to 1.90 and the total to 0.84 mV, but the fs_hot crossing still read 1.03 mV. The P latch input pair was then widened from 4 um to 8 um at L = 0.5 um, which adds drain charge on X1 and X2 and raises gm / I_D, and the total fell to 0.74 mV at ff_hot and 0.90 mV at fs_hot. The wider pair also halves the latch offset variance and speeds the P decision at 1 mV from 0.78 ns to 0.67 ns at ff_hot (decision bench), while the P preamp time constant rises from 0.36 ns to 0.42 ns at ff_hot and stays within 0.3 ns of the N slice at every corner (noise bench tau_p and tau_n).

**3.5 The N preamp common mode sits above 0.9 V at tt and ff_hot.** The pfet_01v8_lvt diode loads move with the threshold spread and with the supply, so the common mode spans 0.72 V (sf_cold) to 1.18 V (ff_hot) (noise bench cm_n). The loads (W = 4 um, L = 1.25 um) keep the tap 7 pair saturated at sf_cold, its worst corner, with 83 mV of margin. The ceiling of this common mode is set by the pfet latch's decision time, and the N slice decides 1 mV in 0.68 ns at worst (ss_cold, decision bench), well inside 2 ns.

**3.6 Threshold spread before and after the change.** The threshold bench was run with 20 mismatch samples on the schematic core for the first cut (n-well on the source, 4 um latch pair) at ff_hot, and for the present slices (n-well on VDD, 8 um latch pair) at ff_hot and sf_cold. The larger of |mean - 3 sigma| and |mean + 3 sigma| of each tap is given in the table below (mV).

| tap | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| first cut, ff_hot | 21.2 | 17.2 | 20.0 | 23.4 | 13.8 | 11.8 | 14.0 |
| present, ff_hot | 13.7 | 13.2 | 16.0 | 22.8 | 13.7 | 11.7 | 13.3 |
| present, sf_cold | 14.0 | 14.1 | 16.3 | 23.0 | 15.1 | 12.0 | 14.1 |

The sigma of tap 1 at ff_hot falls from 6.9 mV to 3.8 mV, from the higher gain and the smaller latch offset together. The N taps do not change beyond the bisection step of 1 mV. The n-well on VDD with the 4 um latch pair was not run through the threshold bench, and the first cut was not run at sf_cold here (its whole run gave a worst tap of 23.7 mV there, as the datasheet records).

**3.7 The N slice misses the 0.1 mV decision at sf_cold.** With VIN 0.1 mV below tap 7 at sf_cold, the N slice still decides high, so Q never falls and the decision bench prints no edge (1e9 ns). The slice's own systematic offset at tap 7 is therefore above 0.1 mV there. A figure of 0.2 mV quoted here before came from a copy of the deck that is not kept, and is withdrawn. Its cause was not separated, and kickback on the taps and VIN and the unequal loads on Q (the flip-flop) and QB (nothing) are the candidates. This is far inside the 6 mV systematic budget, and the 0.1 mV figure carries no row.

**3.8 The tails did not match the bias diodes.** atrex_bias mirrors 1:1 from standard-threshold diodes (nfet_01v8 W = 48 um, pfet_01v8 W = 128 um, L = 1 um), while the first tails were lvt devices. Each tail is now an exact copy of its bias diode, including fingers and junction areas.

**3.9 Recorded attempt: a wider pair and longer loads at L = 0.35 um.** The input pair was widened from 34 um to 68 um, for more gm / I_D, and the nfet diode loads were lengthened from 2 um to 3 um, for less load gm. The patch is sweeps/attempts/wide_pair_long_loads.patch, and `make attempt-wide_pair_long_loads` ran the noise, headroom and startup benches on the schematic of a patched copy at the four lock corners (signoff/atrex.toml) and at the fs_hot crossing (sweeps/crossings.toml). The figures are given in the table below, against the present slice. The present figures come from section 2 and 3.3, except the time constants of 3.10, which come from the same noise bench run on the present tree (`signoff sim signoff/atrex.toml noise --corner tt,ss_cold,sf_cold,ff_hot --schematic`, and make crossings for fs_hot). The P tail margin of the present slice was recorded at ss_cold and sf_cold only, because the headroom bench now simulates the extracted array.

| figure | variant | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| P preamp gain | present | 1.90 | 1.80 | 1.99 | 1.90 | 1.38 |
| P preamp gain | attempt | 2.29 | 2.23 | 2.46 | 1.80 | 0.59 |
| P output common mode (V) | attempt | 0.79 | 0.77 | 0.76 | 0.84 | 0.90 |
| tap 1 pair VSD - VDSAT (mV) | present | 245 | 403 | 469 | 51 | -66 |
| tap 1 pair VSD - VDSAT (mV) | attempt | 170 | 340 | 399 | -32 | -137 |
| P tail VDS - VDSAT (mV) | present | not recorded | 249 | 192 | not recorded | not recorded |
| P tail VDS - VDSAT (mV) | attempt | 489 | 278 | 221 | 679 | 479 |
| P noise, total (mV rms) | present | 0.53 | 0.45 | 0.43 | 0.74 | 0.90 |
| P noise, total (mV rms) | attempt | 0.40 | 0.32 | 0.30 | 0.72 | 1.82 |
| P preamp time constant (ns) | attempt | 0.82 | 0.96 | 0.81 | 0.55 | 0.22 |

The attempt is not kept. The longer loads lift the common mode by 40 mV to 80 mV (noise bench cm_p), and at ff_hot that pushes the tap 1 pair 32 mV into triode, where its gm falls and the gain drops below the present slice. At the fs_hot crossing the gain falls to 0.59 and the noise estimate rises to 1.82 mV. The gain at the three other corners stays below 2.5 even with the pair doubled, because the pair already runs near weak inversion, where a wider device adds little gm / I_D. The startup bench gives the same bias figures in both attempts, since the bias is not touched.

**3.10 Recorded attempt: a longer pair and longer loads.** The input pair was lengthened from 0.35 um to 1 um and widened from 34 um to 68 um, and the nfet diode loads were lengthened from 2 um to 3.5 um. The patch is sweeps/attempts/long_pair.patch, run by `make attempt-long_pair` as in 3.9, and the figures are given in the table below.

| figure | variant | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| P preamp gain | present | 1.90 | 1.80 | 1.99 | 1.90 | 1.38 |
| P preamp gain | attempt | 2.94 | 2.61 | 2.86 | 3.25 | 2.54 |
| P output common mode (V) | attempt | 0.82 | 0.79 | 0.79 | 0.88 | 0.94 |
| tap 1 pair VSD - VDSAT (mV) | present | 245 | 403 | 469 | 51 | -66 |
| tap 1 pair VSD - VDSAT (mV) | attempt | 314 | 475 | 535 | 106 | -29 |
| P tail VDS - VDSAT (mV) | present | not recorded | 249 | 192 | not recorded | not recorded |
| P tail VDS - VDSAT (mV) | attempt | 295 | 108 | 44 | 483 | 342 |
| P noise, total (mV rms) | present | 0.53 | 0.45 | 0.43 | 0.74 | 0.90 |
| P noise, total (mV rms) | attempt | 0.34 | 0.29 | 0.28 | 0.45 | 0.50 |
| P preamp time constant (ns) | present | 0.49 | 0.55 | 0.46 | 0.42 | 0.33 |
| P preamp time constant (ns) | attempt | 1.23 | 1.30 | 1.10 | 1.14 | 0.96 |

The attempt meets the gain of 2.5 at the four lock corners on the schematic, with the tap 1 pair and the P tails saturated and the noise estimate below 0.5 mV. It also halves the fs_hot shortfall of the tap 1 pair, from 66 mV to 29 mV, but does not close it. The longer channel raises the pfet_01v8_lvt threshold, so the pair's source sits higher above VIN and the tap 1 pair gains 37 mV to 72 mV of drain headroom, which pays for the loads' higher common mode. The same rise takes 150 mV of P tail margin at sf_cold and leaves 44 mV there. The costs are the preamp time constant, which rises from 0.49 ns to 1.23 ns at tt and now exceeds the N slice's by 0.6 ns to 0.7 ns at the four corners (noise bench tau_p and tau_n), and the gate area, which grows from 11.9 um2 to 68 um2 per pair device on VIN and on each tap. The decision, threshold, ramp and power benches were not run on the attempt, and the drawn array still holds the present pair, so there are no extracted figures. The slice itself is unchanged. The attempt is not kept, because it trades the gain budget for three others of the plan. The P tail margin of 44 mV at sf_cold is below the 50 mV that the tails are sized for at ss_cold and sf_cold. The P and N time constants differ by 0.6 ns to 0.7 ns against at most 0.3 ns. The VIN load breaks its 0.5 pF budget by an estimate from gate area alone, not simulated: 2/3 WL Cox with Cox about 8.4 fF/um2 (tox 4.1 nm) gives about 0.38 pF for each P pair device on VIN, so about 1.1 pF over the three P slices, against about 0.2 pF today.

**3.11 Why the L = 0.35 um pair falls short.** With both branches at the same current, the gain of a diode-loaded pair is gm_in / gm_load = (gm / I_D)_in / (gm / I_D)_load. The pair sits near weak inversion, so widening it adds little (3.9), and the gain has to come from a load overdrive, which raises the output common mode by the same amount. The tap 1 pair's drain is that common mode, and its source sits one VSG above tap 1, so the common mode may rise only as far as the pair's threshold allows. At L = 0.35 um that threshold is lowest at ff_hot and at the fs_hot crossing, where the fast pfet sets the source low while the slow nfet loads set the drain high. The n-well tie (3.3) lifted the source by the body effect, and a longer load (3.9) spent that headroom at once. Only a longer pair (3.10) raises the source enough to pay for a load overdrive that gives 2.5, at the cost of P tail margin at sf_cold, preamp speed and input capacitance. No device can be added within the 20 of a slice, so a level shift, a cascode or a common-mode feedback load is not available. The three attempts of 3.3, 3.9 and 3.10 therefore showed the gain of 2.5 out of reach at tap 2 within the slice's other budgets. The row is now taken at tap 1, where three further attempts show the same (3.13). The tap 1 pair at the fs_hot crossing stays short in all three, by 66 mV (3.3, schematic), 137 mV (3.9) and 29 mV (3.10).

**3.12 The noise row failed at tap 1 at fs_hot.** With the noise bench moved to tap 1 and tap 7 (commit 84447b7), the P slice of that tree gave a gain of 0.70 and 1.60 mV of noise at fs_hot, against the 1 mV row, and the tap 1 pair was 78 mV short of saturation on the extraction (headroom bench). At fs the fast pfet pair sets its source low while the slow nfet loads set its drain high. The pair's L stays at 0.35 um and its W at 34 um, which the pair sigma of 4.5 mV needs. The fix widens the nfet diode loads from 2 um to 4 um at L = 2 um, which lowers the output common mode by about 120 mV at fs_hot (0.82 V to 0.70 V, noise bench cm_p) and so saturates the pair. Lowering the P tail current would lower the common mode less for the same loss of gain, and would slow the P preamp further. The lower common mode costs the nfet latch speed, and the P decision at 1 mV rises from 1.06 ns to 1.62 ns at ss_cold (decision bench), inside 2 ns. A wider latch input pair would lower the latch part of the noise, but it slows the decision at ss_cold further, so the 8 um pair is kept. The patch is sweeps/attempts/tap1_wide_loads.patch, made against commit 84447b7 and kept as commit 5b2d48d. Its figures at five corners are in the first column of the table of 3.13, from a copy of commit 84447b7 with the patch applied and the benches run as `make attempt-NAME` runs them (schematic, build/attempts/tap1_wide_loads.log), and the figures of the present slice on the extracted array are in section 2. The tap 1 pair keeps 44 mV at fs_hot on the schematic and 38 mV on the extraction. The P gain at tap 1 falls at tt, ss_cold and sf_cold, from 1.85, 1.78 and 1.97 to 1.43, 1.35 and 1.48, and rises at fs_hot from 0.70 to 1.25, since the pair is no longer in triode there. The P tail margin is unchanged (197 mV at sf_cold), and the VIN load is 0.23 pF on the extraction.

**3.13 Recorded attempts on the P gain at tap 1.** Three attempts aimed at the gain of 2.5 were made against the present tree (commit 5b2d48d) and run by `make attempt-NAME` on the schematic at the five corners of the lock (noise, headroom and startup benches, build/attempts/NAME.log). tap1_long_loads narrows and lengthens the loads to 2/3 um. tap1_wide_pair doubles the pair to 68 um and narrows the loads to 3 um. tap1_half_tail halves the P tail to 10 uA and narrows the loads to 1.5 um. Their figures are given in the table below, with the kept loads of 3.12 for comparison.

| figure | attempt | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| P preamp gain, tap 1 | tap1_wide_loads (kept) | 1.43 | 1.35 | 1.48 | 1.48 | 1.25 |
| P preamp gain, tap 1 | tap1_long_loads | 2.08 | 2.05 | 2.24 | 1.18 | 0.31 |
| P preamp gain, tap 1 | tap1_wide_pair | 1.71 | 1.62 | 1.80 | 1.67 | 1.03 |
| P preamp gain, tap 1 | tap1_half_tail | 1.75 | 1.68 | 1.86 | 1.68 | 0.95 |
| tap 1 pair VSD - VDSAT (mV) | tap1_wide_loads (kept) | 333 | 476 | 549 | 160 | 44 |
| tap 1 pair VSD - VDSAT (mV) | tap1_long_loads | 192 | 364 | 423 | -19 | -135 |
| tap 1 pair VSD - VDSAT (mV) | tap1_wide_pair | 275 | 423 | 493 | 99 | -12 |
| tap 1 pair VSD - VDSAT (mV) | tap1_half_tail | 265 | 411 | 483 | 92 | -23 |
| P tail VDS - VDSAT (mV) | tap1_wide_loads (kept) | 469 | 255 | 198 | 682 | 538 |
| P tail VDS - VDSAT (mV) | tap1_long_loads | 453 | 245 | 187 | 643 | 454 |
| P tail VDS - VDSAT (mV) | tap1_wide_pair | 503 | 285 | 229 | 718 | 572 |
| P tail VDS - VDSAT (mV) | tap1_half_tail | 497 | 280 | 223 | 712 | 564 |
| P noise, total (mV rms) | tap1_wide_loads (kept) | 0.56 | 0.47 | 0.46 | 0.77 | 0.82 |
| P noise, total (mV rms) | tap1_long_loads | 0.46 | 0.37 | 0.36 | 1.10 | 3.50 |
| P noise, total (mV rms) | tap1_wide_pair | 0.48 | 0.40 | 0.38 | 0.71 | 0.98 |
| P noise, total (mV rms) | tap1_half_tail | 0.56 | 0.47 | 0.45 | 0.79 | 1.18 |
| time constant skew (ns) | tap1_wide_loads (kept) | 0.03 | 0.01 | 0.04 | 0.06 | 0.15 |
| time constant skew (ns) | tap1_long_loads | 0.09 | 0.18 | 0.18 | 0.17 | no figure |
| time constant skew (ns) | tap1_wide_pair | 0.07 | 0.15 | 0.16 | 0.02 | 0.22 |
| time constant skew (ns) | tap1_half_tail | 0.15 | 0.23 | 0.23 | 0.05 | 0.20 |
| VIN load (pF) | tap1_wide_loads (kept) | 0.13 | 0.13 | 0.14 | 0.14 | 0.14 |
| VIN load (pF) | tap1_wide_pair | 0.20 | 0.20 | 0.22 | 0.20 | 0.23 |

None reaches 2.5 at any corner. The highest gain, 2.24 at sf_cold, comes from the longest loads, which lift the common mode and put the tap 1 pair 135 mV into triode at fs_hot, where the gain falls to 0.31 and the noise estimate rises to 3.5 mV. At fs_hot the noise bench finds no -3 dB point for that attempt, so it gives no time constant there and `make attempt-tap1_long_loads` ends with its failure message. The wider pair and the halved tail each gain less than 0.45 at the cold corners, because the pair already runs near weak inversion, and both leave the tap 1 pair short at fs_hot. With the tap 1 pair saturated at fs_hot, the gain there cannot exceed what the load overdrive left by its drain headroom allows, about 1.25 (3.11). The three attempts therefore show the gain of 2.5 out of reach at tap 1 within the slice's 20 devices and L = 0.35 um. preamp_gain_p stays unmet, with its best worst-corner figure of 1.25 at fs_hot from the kept slice. The VIN loads were 0.13 pF to 0.21 pF for tap1_long_loads and 0.13 pF to 0.15 pF for tap1_half_tail.

**3.14 The P slice misses the 0.1 mV decision at sf_cold, ff_hot and fs_hot.** With VIN 0.1 mV above tap 1 the P slice decides low at those corners, so Q never rises and the decision bench prints no edge (1e9 ns). The lower preamp gain at tap 1 (3.12) leaves more of the latch's own systematic offset at the input. The array bench gives the size of the whole nominal error, at most 3.5 mV on the extracted array at fs_hot (taps 1 and 3, `signoff run signoff/atrex_array.toml`), inside the 6 mV budget. The 0.1 mV figure carries no row. A threshold run of 4 mismatch samples on the extracted array at fs_hot (`signoff sim signoff/atrex.toml threshold --corner fs_hot --samples 4 -j 2`), run once as a check and not as the row's 20 samples, gave a largest |mean| + 3 sigma of 23.6 mV at tap 1, 16.7 mV at tap 2 and 24.6 mV at tap 3, against 17.6 mV at worst over taps 4 to 7.

**3.15 Bench replicas follow the slice netlists.** The noise bench's latch replicas and the headroom bench's tail and pair replicas used to copy the slice devices' sizes into the decks, so a resize could leave a bench behind. Each replica is now a whole instance of atrex_slice_p or atrex_slice_n, with controlled sources on its inner nodes that set the device it stands for and hold the others off. On the tree before the change, at tap 2 and fs_hot, the latch terms moved by less than 3 % (gamma of the N latch pair 0.878 to 0.904) and the input noise from 0.9003 mV to 0.8998 mV, and every headroom figure was unchanged to the digits printed.

**3.16 The P latch decided late on the extracted array.** The decision bench used to time the hand-written slices alone, and it now times the P slice at tap 1 and the N slice at tap 7 inside the drawn array, so its figures carry the extraction's wiring (section 2). On the slice of commit e25144a (latch pair 8/0.5 um, clocked tail 4/0.15 um) the P decision at 1 mV took 2.43 ns at tt and 3.15 ns at ss_cold on the extraction, and at least 2.0 ns at every lock corner, against 1.23 ns and 1.62 ns on the schematic at commit 5b2d48d. Two causes add up. The wider diode loads of 3.12 hold the preamp common mode, which is the gate voltage of the nfet latch pair, near 0.65 V, so the pair runs at a small overdrive and its current falls steeply at the cold corners. That current must pull X1, X2, OA and OB down from VDD before the latch regenerates, and on the extraction OA and OB each carry about 22 fF of wiring (8 fF of it between the two) and X1 and X2 about 14 fF, where the gates and junctions on OA come to an estimated 15 fF (doc/layout_notes.md 2.8). CK also carries about 90 fF of wiring in the array, which slows its edge at the latch tails.

Two sizes of the latch input pair at about the same gate area were drawn, extracted and run (`signoff sim signoff/atrex.toml decision noise headroom aperture --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2` on a copy of the tree with the patch applied and `make layout` run there). latch_short_pair makes the pair 12/0.35 um (W/L = 34) and the clocked tail 6/0.15 um, and is kept (commit 4adcb73). latch_wide_pair makes the pair 16/0.25 um (W/L = 64) with the same tail. The slice of commit e25144a was run the same way with this commit's decision and aperture benches. Their figures are given in the table below (decision and aperture extracted, noise schematic; the noise of the slice of commit e25144a is that of section 2 at commit 5b2d48d).

| figure | slice | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| P decision, 1 mV (ns) | e25144a, 8/0.5 um | 2.43 | 3.15 | 2.09 | 2.00 | 2.20 |
| P decision, 1 mV (ns) | latch_short_pair (kept) | 1.89 | 2.62 | 1.62 | 1.43 | 1.65 |
| P decision, 1 mV (ns) | latch_wide_pair | 1.95 | 2.92 | 1.67 | 1.36 | 1.67 |
| P decision, 0.1 mV (ns) | e25144a, 8/0.5 um | 2.89 | 3.58 | 2.40 | 2.44 | 2.70 |
| P decision, 0.1 mV (ns) | latch_short_pair (kept) | 2.32 | 3.02 | 1.88 | 1.83 | 2.22 |
| P decision, 0.1 mV (ns) | latch_wide_pair | 2.41 | 3.41 | 1.97 | 1.77 | no edge |
| P noise, total (mV rms) | e25144a, 8/0.5 um | 0.56 | 0.47 | 0.46 | 0.77 | 0.82 |
| P noise, total (mV rms) | latch_short_pair (kept) | 0.53 | 0.45 | 0.43 | 0.69 | 0.73 |
| P noise, total (mV rms) | latch_wide_pair | 0.49 | 0.43 | 0.41 | 0.62 | 0.66 |
| time constant skew (ns) | e25144a, 8/0.5 um | 0.03 | 0.01 | 0.04 | 0.06 | 0.15 |
| time constant skew (ns) | latch_short_pair (kept) | 0.00 | 0.04 | 0.06 | 0.04 | 0.13 |
| time constant skew (ns) | latch_wide_pair | 0.02 | 0.06 | 0.08 | 0.02 | 0.12 |
| P sampling delay (ns) | e25144a, 8/0.5 um | 0.93 | 1.39 (search_ok 0) | 0.92 | 0.67 | 1.13 |
| P sampling delay (ns) | latch_short_pair (kept) | 0.73 | 1.16 | 0.71 | 0.49 | 0.96 |
| P sampling delay (ns) | latch_wide_pair | 0.75 | 1.29 | 0.71 | 0.45 | 0.96 |
| P less N sampling delay (ns) | e25144a, 8/0.5 um | 0.70 | 1.05 (search_ok 0) | 0.59 | 0.55 | 0.74 |
| P less N sampling delay (ns) | latch_short_pair (kept) | 0.49 | 0.81 | 0.36 | 0.37 | 0.55 |
| P less N sampling delay (ns) | latch_wide_pair | 0.51 | 0.96 | 0.38 | 0.33 | 0.56 |

The N slice is the same in all three. Its decision at 1 mV takes 0.82 ns, 1.12 ns, 0.88 ns, 0.67 ns and 0.76 ns at tt, ss_cold, sf_cold, ff_hot and fs_hot, and its sampling delay is 0.25 ns, 0.43 ns, 0.40 ns, 0.13 ns and 0.42 ns. The pair margins, the tail margins and the VIN load do not change to the digits of section 2, since the latch does not touch the preamp's operating point.

The shorter pair gains about 0.5 ns at every corner. It also lowers the P noise estimate, as the noise bench's latch term expects from the larger drain charge on X1 and X2. The wider pair at L = 0.25 um is slower than the kept one at ss_cold and tt, although its W/L is nearly twice as large. Its Cgd is larger, and as X1 and X2 fall it couples more of their swing into DIN and DREF, which the diode loads hold only weakly, so the overdrive it gains is partly lost. It also misses the 0.1 mV decision at fs_hot. The kept slice meets the 2 ns budget at four corners but not at ss_cold, where it takes 2.62 ns, so the decision_time row stays missed there. The latch's own wiring is now the larger lever, and shorter OA, OB, X1 and X2 tracks in the P tile are the next step. The faster latch samples earlier, and the P-to-N sampling skew falls by about 0.2 ns, but it stays outside its 0.2 ns budget at every corner, at 0.36 ns to 0.81 ns. At ss_cold the slice of commit e25144a left its latch undecided at a read of the aperture searches, 6 ns after the clock edge, so that run clears search_ok and its figures there are not valid.

The extracted slices also change two findings of 3.7 and 3.14. The kept P slice decides 0.1 mV above tap 1 at all five corners on the extraction. The extracted N slice at tap 7 sits about 1 mV above its tap (array bench, aperture bench threshold_n_mv of 0.72 mV to 1.09 mV), so with VIN 1 mV above the tap it still decides low at tt, ff_hot and fs_hot, and its QB edge is not found there. The decision bench therefore measures only the 1 mV Q edges under a name that must succeed, and prints 1e9 ns for a missed QB or 0.1 mV edge.

The core threshold search of the model bench (`signoff sim signoff/atrex.toml model --corner tt,ss_cold -j 2`, commit 4adcb73, extracted) puts taps 1 to 3 at 0.6005 V, 0.7005 V and 0.8015 V at tt, but 38.5 mV to 39.5 mV above their taps at ss_cold, where threshold_delta_mv reads 40. That search then read each decision 3.0 ns after its clock edge at 0.3 ns, before the P latch at ss_cold had decided (CLK to CK, then 2.62 ns), so an undecided P latch read as low there. The search now ends each step only once T and QB have parted, and waits up to 10 ns (doc/bench_notes.md 2.11). With it, the same model bench on commit 9173b23 reads threshold_delta_mv of 1.0 mV at tt, ss_cold and fs_hot (`signoff sim signoff/atrex.toml model --corner ss_cold,tt,fs_hot`). The aperture bench, which reads at 6 ns and checks that T and QB have parted, finds the P threshold within 0.1 mV of tap 1 at every corner.

**3.17 Shorter latch wiring in the drawn P tile.** The P tile was re-routed so that OA and OB end at the cross-coupled rows and run apart from each other and from their shields, with the resets and the inverter pfets in a row of their own (doc/layout_notes.md 2.9). The extraction puts OA at 15.4 fF of wiring instead of 21.9 fF, 4.2 fF of it to OB instead of 8.0 fF, and X1 at 12.5 fF instead of 13.8 fF. No netlist or device size changed. The patch is sweeps/attempts/tile_short_latch.patch, made against commit 9173b23, and its figures come from `signoff sim signoff/atrex.toml decision aperture headroom --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2` on the tree with the patch applied and `make layout` run (decision, aperture and headroom on the extracted array). They are given in the table below, with the figures of the tile before it from section 2 and 3.16.

| figure | tile | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| P decision, 1 mV (ns) | before | 1.89 | 2.62 | 1.62 | 1.43 | 1.65 |
| P decision, 1 mV (ns) | tile_short_latch (kept) | 1.68 | 2.39 | 1.47 | 1.25 | 1.48 |
| N decision, 1 mV (ns) | tile_short_latch (kept) | 0.83 | 1.12 | 0.88 | 0.67 | 0.76 |
| P decision, 0.1 mV (ns) | before | 2.32 | 3.02 | 1.88 | 1.83 | 2.22 |
| P decision, 0.1 mV (ns) | tile_short_latch (kept) | 1.97 | 2.69 | 1.69 | 1.58 | 1.84 |
| N decision, 0.1 mV (ns) | tile_short_latch (kept) | 0.86 | 1.17 | 0.92 | 0.70 | 0.79 |
| P sampling delay (ns) | before | 0.73 | 1.16 | 0.71 | 0.49 | 0.96 |
| P sampling delay (ns) | tile_short_latch (kept) | 0.66 | 1.08 | 0.65 | 0.43 | 0.91 |
| N sampling delay (ns) | tile_short_latch (kept) | 0.25 | 0.43 | 0.40 | 0.13 | 0.42 |
| P less N sampling delay (ns) | before | 0.49 | 0.81 | 0.36 | 0.37 | 0.55 |
| P less N sampling delay (ns) | tile_short_latch (kept) | 0.41 | 0.71 | 0.29 | 0.31 | 0.50 |
| aperture search_ok | tile_short_latch (kept) | 1 | 1 | 1 | 1 | 1 |
| smallest tail VDS - VDSAT (mV) | tile_short_latch (kept) | 200 | 181 | 197 | 211 | 155 |
| P tail VDS - VDSAT (mV) | tile_short_latch (kept) | 468 | 254 | 197 | 682 | 537 |
| tap 1 pair VSD - VDSAT (mV) | tile_short_latch (kept) | 327 | 468 | 544 | 158 | 38 |
| tap 7 pair VDS - VDSAT (mV) | tile_short_latch (kept) | 374 | 236 | 93 | 496 | 401 |
| VIN load (pF) | tile_short_latch (kept) | 0.224 | 0.223 | 0.228 | 0.230 | 0.233 |

The N decision is that of section 2 within 0.01 ns, and the margins and the VIN load are those of section 2 to the digits shown, since the N tile and the preamp are not touched. The shorter wiring gains 0.15 ns to 0.23 ns at 1 mV at every corner, about 10 %, and the P-to-N sampling skew falls by 0.05 ns to 0.10 ns. The 2 ns budget is still missed at ss_cold, by 0.39 ns (2.39 ns), so the decision_time row stays missed there, and the skew stays outside its 0.2 ns budget at every corner (0.29 ns to 0.71 ns). The array row is unchanged at 1.5 mV at worst (`signoff run signoff/atrex_array.toml -j 2`, SIGNOFF PASS). A threshold run of 4 mismatch samples on the extracted array at ss_cold (`signoff sim signoff/atrex.toml threshold --corner ss_cold --samples 4 -j 2`), run once as a check and not as the row's 20 samples, puts the means of taps 1, 2 and 3 at -1.0 mV, +0.75 mV and +1.25 mV, with a sigma of 5.5 mV, 2.4 mV and 2.6 mV, and no slice decided late or flipped on a repeat.

Removing a third of the OA and OB wiring and half of their mutual part gained about 0.2 ns. OA still carries 15.4 fF of wiring beside an estimated 15 fF of gates and junctions (3.16), most of it to VSS (5.0 fF), OB (4.2 fF) and X1 (2.5 fF), and the extraction does not separate how much of that lies inside the cross-coupled rows and how much in the channels and risers. X1 and X2 carry 12.0 fF to 12.5 fF beside the 12 um drain of the latch pair, and their tracks in c5 and their risers exist only for the resets xr3 and xr4, whose drains add their own junctions. CK carries 100.6 fF across the array, 8.5 fF more than before, which slows its edge at the clocked tails. The remaining levers are therefore the X nodes (X resets nearer the latch row), the CK wiring (the array's CK bus and its VSS and VDD neighbours), and the reset switches' drain capacitance on all four nodes, and beyond the layout the latch pair's low overdrive at the 0.65 V preamp common mode (3.16).

**3.18 Recorded attempt: narrower P loads for latch speed.** The P latch's overdrive is the P preamp output common mode less the latch pair's threshold, so the loads that lowered the common mode for the tap 1 headroom at fs_hot (3.12) also set the P decision time at ss_cold. The loads were narrowed from 4/2 um to 3.5/2 um on the tree with the short latch wiring (3.17). The patch is sweeps/attempts/tap1_loads_3u5.patch, and its figures come from `signoff sim signoff/atrex.toml decision headroom noise --corner tt,ss_cold,sf_cold,ff_hot,fs_hot` on a copy of the tree with the patch applied and `make layout` run (decision and headroom extracted, noise schematic). They are given in the table below, with the kept loads of 3.17.

| figure | loads | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| P decision, 1 mV (ns) | 4/2 um (kept) | 1.68 | 2.39 | 1.47 | 1.25 | 1.48 |
| P decision, 1 mV (ns) | 3.5/2 um | 1.54 | 2.18 | 1.35 | 1.15 | 1.35 |
| tap 1 pair VSD - VDSAT (mV) | 4/2 um (kept) | 327 | 468 | 544 | 158 | 38 |
| tap 1 pair VSD - VDSAT (mV) | 3.5/2 um | 312 | 455 | 530 | 140 | 19 |
| P preamp gain, tap 1 | 4/2 um (kept) | 1.43 | 1.35 | 1.48 | 1.48 | 1.25 |
| P preamp gain, tap 1 | 3.5/2 um | 1.50 | 1.42 | 1.56 | 1.54 | 1.22 |
| P noise, total (mV rms) | 4/2 um (kept) | 0.53 | 0.45 | 0.43 | 0.69 | 0.73 |
| P noise, total (mV rms) | 3.5/2 um | 0.52 | 0.45 | 0.43 | 0.69 | 0.77 |

The narrower loads gain 0.21 ns at ss_cold and still leave the P decision 0.18 ns over 2 ns there, while the tap 1 pair keeps only 19 mV at fs_hot. The pair margin falls by about 19 mV for each 0.2 ns gained at ss_cold, so loads narrow enough for 2 ns would put the tap 1 pair out of saturation at fs_hot again. The attempt is not kept. The three recorded attempts on the decision time (the latch pair of 3.16, the tile of 3.17 and these loads) leave the P decision at ss_cold 0.62 ns, 0.39 ns and 0.18 ns over the plan's 2 ns, and the row decision_time stays unmet with its best figure of the kept slice, 2.39 ns at ss_cold on the extraction. The converter still converts at 50 MS/s and at 100 MS/s with no code error at five corners, because the encoder captures T half a period after CLK rises.

**3.19 Recorded attempt: no X-node resets.** The P latch's X-node resets xr3 and xr4 were removed, so the slice holds 18 devices. X1 and X2 now rest near VDD less an nfet threshold while CK is low, charged through the inner cross-coupled nfets from OA and OB. In the P tile the reset row holds xr1 and xr2 alone, and the X1 and X2 tracks in c5 and their risers from c3, which existed only for the X resets, are gone, so the shorter X wiring comes with this lever. The extraction puts X1 at 7.52 fF of wiring instead of 12.54 fF (3.17), X2 at 7.05 fF, and OA at 13.49 fF instead of 15.38 fF. The patch is sweeps/attempts/latch_no_x_reset.patch, made against commit c2aee15. Its figures come from `signoff sim signoff/atrex.toml decision aperture headroom --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/no_x_reset` and `signoff sim signoff/atrex.toml noise --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 1 --out build/signoff/no_x_reset_noise` on commit c2aee15 with the patch applied and `make layout` run (decision, aperture and headroom extracted, noise schematic). `signoff run signoff/atrex_array.toml -j 2` ends SIGNOFF PASS on it, with DRC, LVS, the array row and the planted LVS fault caught.

The noise bench changes with the circuit. With no X reset the first phase of the integration is absent, because the inner cross-coupled nfets conduct from the clock edge, and X follows OA down while OA moves by V_O. The P latch's integrated charge is therefore (C_X + C_O) V_O in place of C_X V_X + C_O V_O, the replica pair's drain sits at VDD - V_X - V_O / 2, halfway through that swing, and a 1 uA sink on X1 and X2 holds the inner nfets on in reset so that the capacitance run finds the X pole. The N latch keeps its X resets and its estimate. The figures are given in the table below, with the slice of 3.17 (decision, aperture and headroom from 3.17, noise from `signoff sim signoff/atrex.toml noise --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/base_noise` on commit c2aee15).

| figure | slice | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| P decision, 1 mV (ns) | 3.17 | 1.68 | 2.39 | 1.47 | 1.25 | 1.48 |
| P decision, 1 mV (ns) | latch_no_x_reset | 1.50 | 2.01 | 1.30 | 1.15 | 1.33 |
| P decision, 0.1 mV (ns) | latch_no_x_reset | 1.91 | 2.38 | 1.55 | no edge | no edge |
| P sampling delay (ns) | latch_no_x_reset | 0.50 | 0.79 | 0.51 | 0.27 | 0.75 |
| P less N sampling delay (ns) | 3.17 | 0.41 | 0.71 | 0.29 | 0.31 | 0.50 |
| P less N sampling delay (ns) | latch_no_x_reset | 0.27 | 0.38 | 0.14 | 0.16 | 0.33 |
| aperture search_ok | latch_no_x_reset | 1 | 1 | 1 | 1 | 1 |
| P latch integration time (ps) | 3.17 | 137 | 312 | 157 | 49 | 81 |
| P latch integration time (ps) | latch_no_x_reset | 85 | 261 | 143 | 9.8 | 4.7 |
| P noise, latch part (mV rms) | 3.17 | 0.30 | 0.21 | 0.23 | 0.50 | 0.50 |
| P noise, latch part (mV rms) | latch_no_x_reset | 0.40 | 0.25 | 0.25 | 1.14 | 2.14 |
| input noise, worse slice (mV rms) | 3.17 | 0.53 | 0.45 | 0.43 | 0.69 | 0.73 |
| input noise, worse slice (mV rms) | latch_no_x_reset | 0.59 | 0.47 | 0.45 | 1.24 | 2.21 |

The tail margins (181 mV at ss_cold, 197 mV at sf_cold), the tap 1 pair margin (37.6 mV at fs_hot at worst), the VIN load (0.233 pF at worst) and the N slice's figures are those of 3.17 to the digits shown. The P decision at 1 mV gains 0.10 ns to 0.38 ns and reaches 2.01 ns at ss_cold, 14 ps over the budget, and the sampling skew falls by 0.14 ns to 0.33 ns but stays outside 0.2 ns at tt, ss_cold and fs_hot. The noise estimate fails the 1 mV row at ff_hot and fs_hot. There the bench's V_O, the pfet_01v8_lvt threshold that the replica reads, is 50 mV and 16 mV, so once the first phase is gone the pair integrates for only 10 ps and 5 ps. The same V_O is in the estimate of 3.17, where C_X V_X carries it. The 0.1 mV decisions that the slice of 3.17 made at ff_hot and fs_hot now fail, which points the same way, since a shorter integration leaves more of the latch's own offset at the input. The attempt is not kept.

**3.20 Recorded attempt: no X-node resets and the smallest output resets (cumulative).** On top of 3.19, the output resets xr1 and xr2 were narrowed from 1 um to 0.42 um, the kit's smallest width, which takes drain junction and overlap charge off OA and OB. They still pull OA and OB to VDD well within the reset phase at 50 MS/s. The patch is sweeps/attempts/latch_no_x_small_resets.patch, made against commit c2aee15, with the noise bench of 3.19. Its figures come from `signoff sim signoff/atrex.toml decision aperture noise headroom --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/latch_no_x_small_resets` on commit c2aee15 with the patch applied and `make layout` run (decision, aperture and headroom extracted, noise schematic). `signoff extract signoff/atrex_array.toml atrex_array` matches it, and DRC and the array row were not run on it. They are given in the table below.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| P decision, 1 mV (ns) | 1.48 | 1.99 | 1.28 | 1.13 | 1.30 |
| P decision, 0.1 mV (ns) | 1.86 | 2.36 | 1.53 | 1.64 | no edge |
| P sampling delay (ns) | 0.49 | 0.78 | 0.49 | 0.26 | 0.74 |
| P less N sampling delay (ns) | 0.26 | 0.37 | 0.11 | 0.15 | 0.33 |
| aperture search_ok | 1 | 1 | 1 | 1 | 1 |
| P latch integration time (ps) | 70 | 203 | 112 | 8.4 | 4.0 |
| P noise, latch part (mV rms) | 0.44 | 0.28 | 0.28 | 1.23 | 2.33 |
| input noise, worse slice (mV rms) | 0.62 | 0.49 | 0.47 | 1.32 | 2.39 |

The margins, the VIN load and the N slice's figures are those of 3.19. The P decision at 1 mV meets the 2 ns budget at every corner, with 1.99 ns at ss_cold, so this attempt meets the decision_time row at five corners. The sampling skew stays outside 0.2 ns at tt, ss_cold and fs_hot (0.26 ns to 0.37 ns), and the noise estimate fails the 1 mV row at ff_hot and fs_hot for the reason given in 3.19. The narrower resets gain 12 ps to 21 ps over 3.19. The attempt is not kept, because it gives up the noise row for a decision time that sits 7 ps inside its budget.

**3.21 Recorded attempt: the smallest reset switches, X resets kept (kept).** All four resets of the P latch were narrowed from 1 um to 0.42 um on the slice of 3.17, with the X resets in place and the tile otherwise unchanged, so the noise bench keeps its estimate. The patch is sweeps/attempts/latch_small_resets.patch, made against commit c2aee15. Its figures come from `signoff sim signoff/atrex.toml decision aperture noise headroom --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/latch_small_resets` on commit c2aee15 with the patch applied and `make layout` run (decision, aperture and headroom extracted, noise schematic), and `signoff run signoff/atrex_array.toml -j 2` on the same tree. They are given in the table below, with the three attempts side by side at 1 mV.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| P decision, 1 mV (ns) | 1.65 | 2.36 | 1.45 | 1.22 | 1.45 |
| P decision, 0.1 mV (ns) | 1.93 | 2.65 | 1.67 | 1.52 | 1.76 |
| P sampling delay (ns) | 0.64 | 1.05 | 0.62 | 0.42 | 0.89 |
| P less N sampling delay (ns) | 0.39 | 0.67 | 0.26 | 0.30 | 0.49 |
| aperture search_ok | 1 | 1 | 1 | 1 | 1 |
| P latch integration time (ps) | 123 | 281 | 140 | 43 | 73 |
| P noise, latch part (mV rms) | 0.32 | 0.22 | 0.24 | 0.53 | 0.53 |
| input noise, worse slice (mV rms) | 0.54 | 0.46 | 0.44 | 0.72 | 0.75 |
| P decision, 1 mV (ns), 3.19 | 1.50 | 2.01 | 1.30 | 1.15 | 1.33 |
| P decision, 1 mV (ns), 3.20 | 1.48 | 1.99 | 1.28 | 1.13 | 1.30 |

The margins, the VIN load and the N slice's figures are those of 3.17 to the digits shown. The extraction puts X1 at 12.39 fF of wiring and OA at 15.23 fF, 0.15 fF less than 3.17. The smaller resets gain about 20 ps to 35 ps at 1 mV and hold every other row, while the noise estimate rises by 0.01 mV to 0.02 mV, because X carries less charge in its first phase. The slice is kept, since it is the only one of the three that holds the noise row, but it leaves the P decision at 2.36 ns at ss_cold and the sampling skew at 0.26 ns to 0.67 ns.

With the effective gain of 3.26 merged, the kept slice gives the figures in the table below, from `signoff sim signoff/atrex.toml noise --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 1 --out build/signoff/latch_small_resets_gain` on commit 42ca24b (schematic). The latch pair's sigma, sqrt(2) x 5.46 mV um / sqrt(WL) = 3.77 mV for the 12/0.35 um nfet pair, is referred by the effective gain. A threshold run of 4 mismatch samples on the extracted array (`signoff sim signoff/atrex.toml threshold --corner ss_cold,fs_hot --samples 4 -j 2` on commit aec1c9f), run once as a check and not as the rows' 20 samples, gave a largest |mean| + 3 sigma of 17.9 mV at tap 1 (fs_hot), 7.8 mV at tap 2, 9.1 mV at tap 3 and 18.8 mV at worst over taps 4 to 7, and repeat_flips of 0 in all 8 runs.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| P effective gain | 1.779 | 1.752 | 1.874 | 1.773 | 1.584 |
| N effective gain | 4.819 | 3.842 | 3.744 | 5.802 | 5.902 |
| P latch pair sigma over effective gain (mV) | 2.12 | 2.15 | 2.01 | 2.13 | 2.38 |
| P noise, latch part (mV rms) | 0.26 | 0.17 | 0.19 | 0.45 | 0.42 |
| input noise, worse slice (mV rms) | 0.50 | 0.43 | 0.42 | 0.65 | 0.68 |

The three attempts show where the nfet latch's time goes. Removing the X resets, with their drains and tracks, gains 0.38 ns at ss_cold, about a sixth of the decision, and takes away most of the integration at ff_hot and fs_hot, where the first phase carried it. Together with the smaller output resets it meets the 2 ns budget at five corners by 7 ps (3.20), yet removes only part of the skew's excess, and by the noise bench's estimate leaves the fast-pfet corners with almost no integration. Lighter reset drains alone are worth about 30 ps. Neither candidate lever of the nfet latch meets decision_time and sampling_skew together with the noise row.

**3.22 Recorded attempt: a pfet StrongARM on CKB for the P slice.** The P latch was replaced by a pfet StrongARM with the N slice's topology, clocked by CKB, so every slice fires on one edge and Q of the P slice rests at 1 in reset. Its input pair is 16/0.5 um, the clocked tail 8/0.35 um, the pfet cross-coupled pair 4/0.35 um, the nfet cross-coupled pair 1/0.15 um and the four resets nfet 1/0.15 um. The preamp is unchanged. The P tile was redrawn with the same rows (doc/layout_notes.md 2.11), and CK left the array. The patch is sweeps/attempts/pfet_latch_16u_0u5.patch, made against commit c2aee15, and the tree is commit 5ac1fd5. Its figures come from `signoff sim signoff/atrex.toml decision aperture noise headroom --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/pfet_16u_0u5` on that commit after `make layout` (decision, aperture and headroom on the extracted array, noise on the schematic). The effective gain, the noise and the reset window come from `signoff sim signoff/atrex.toml aperture noise --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/pfet_16u_0u5_rerun` on commit 3fc25be, which is the same slice and tile with the mended effective gain search (3.25) and the reset window of the aperture bench. The aperture figures of that run equal those of the first to the digits shown. All are given in the table below.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| P decision, 1 mV (ns) | 0.77 | 1.20 | 1.09 | 0.62 | 0.81 |
| N decision, 1 mV (ns) | 0.86 | 1.17 | 0.93 | 0.71 | 0.78 |
| P sampling delay (ns) | 0.20 | 0.36 | 0.33 | 0.12 | 0.49 |
| N sampling delay (ns) | 0.27 | 0.46 | 0.42 | 0.15 | 0.44 |
| P less N sampling delay, skew_ns (ns) | -0.15 | -0.21 | -0.14 | -0.07 | 0.05 |
| aperture search_ok | 1 | 1 | 1 | 1 | 1 |
| tap 1 pair VSD - VDSAT during integration (mV) | 210 | 411 | 500 | -15 | -82 |
| P output return after the reset edge (ns) | 6.93 | 6.04 | 4.95 | 6.74 | 6.51 |
| reset window, p_return_limit_ns (ns) | 4.25 | 4.12 | 4.13 | 4.32 | 4.35 |
| tap 1 pair VSD - VDSAT in reset (mV) | 327 | 468 | 544 | 158 | 38 |
| P tail VDS - VDSAT (mV) | 468 | 254 | 197 | 682 | 537 |
| smallest tail VDS - VDSAT (mV) | 200 | 181 | 197 | 211 | 155 |
| VIN load (pF) | 0.223 | 0.221 | 0.227 | 0.229 | 0.232 |
| effective gain, P | 2.03 | 1.59 | 1.67 | 2.38 | 1.60 |
| latch pair sigma / effective gain (mV) | 2.68 | 3.42 | 3.26 | 2.29 | 3.41 |
| P noise, latch part (mV rms) | 0.24 | 0.21 | 0.20 | 0.30 | 0.40 |
| P noise, total (mV rms) | 0.49 | 0.44 | 0.41 | 0.56 | 0.66 |

The decision bench now holds CKB low for 5 ns, as at 100 MS/s, and prints latch_pair_margin_t1_mv, the least VSD - VDSAT of the tap 1 pair between the firing edge and the Q edge (VDSAT from a replica pair that copies the extracted CSP, DIN and DREF of slice 1), and p_return_ns, the time from CKB rising until DIN and DREF of slice 1 are back within 1 mV of their operating point. Both are the worst of the four P runs. The return must fit in the time from the reset edge to the P slice's next sampling instant at 100 MS/s. The aperture bench prints that window as p_return_limit_ns, which is 5 ns less the longer of the clock generator's firing and reset delays (CLK to CKB at the array's port, one 100 MS/s period through atrex_clkgen), plus the earlier of the P slice's two sampling delays. The first record of this note took a fixed 3.9 ns instead.

The pfet latch meets the 2 ns decision budget at every corner with 0.8 ns to spare at ss_cold (1.20 ns against 2.39 ns for the nfet latch of 3.17), and the P-to-N skew falls from 0.29 ns to 0.71 ns to within 0.2 ns at four corners. The P slice now samples earlier than the N slice, and ss_cold misses by 14 ps (-0.214 ns). The preamp's operating point in reset, its tail margins and the VIN load are those of section 2 to the digits shown.

The candidate fails both checks of review finding L1. As CKB falls, the tail node rises to VDD and lifts DIN and DREF by about 0.12 V at tt, and the tap 1 pair leaves saturation during the integration at ff_hot (-15 mV) and fs_hot (-82 mV). On the reset edge the tail node and X1 and X2 fall and pull DIN and DREF down to about 0.30 V at tt, below the nfet loads' threshold, so they recover first on the pair current alone and then with the preamp time constant. They return within 1 mV in 4.95 ns to 6.93 ns, against a window of 4.12 ns to 4.35 ns, so at 100 MS/s the next decision starts on a preamp output that has not settled. At 50 MS/s the reset phase is 10 ns less t_ck, which the return fits at every corner.

The pair sigma is sqrt(2) x 10.89 mV um / sqrt(8 um2) = 5.4 mV. Divided by the effective gain it is 2.68 mV at tt and 2.29 mV at ff_hot, and 3.26 mV to 3.42 mV at ss_cold, sf_cold and fs_hot, over the 3.2 mV budget. The first record of this note found no effective gain away from tt, because the search then removed the kit's corner shift from the latch device (3.25). The noise row is met at five corners, with 0.66 mV at worst (fs_hot).

A threshold run of 4 mismatch samples on the extracted array (`signoff sim signoff/atrex.toml threshold --corner ss_cold,fs_hot --samples 4 -j 2 --out build/signoff/pfet_16u_0u5_threshold`, commit 5ac1fd5), run once as a check and not as the row's 20 samples, gives the sigma of taps 1, 2 and 3 as 4.9 mV, 6.7 mV and 10.8 mV at ss_cold and 8.7 mV, 10.0 mV and 11.4 mV at fs_hot, against 5.5 mV, 2.4 mV and 2.6 mV for the nfet latch at ss_cold (3.17). The largest |mean| + 3 sigma is 35.4 mV at tap 3 at fs_hot, over 35 mV, and 25.2 mV at worst over taps 4 to 7. No decision flipped on a repeat (repeat_flips 0 in all 8 runs). The larger P spread agrees with the weaker matching of the pfet pair and its lower effective gain away from tt, but the 4-sample spreads of 3.23 and 3.24 do not follow the latch budget.

The attempt fails L1 at 100 MS/s, sampling_skew at ss_cold and the latch offset budget at three corners, and it is not kept (3.24).

**3.23 Recorded attempt: a smaller pfet latch gate.** The kicks of L1 are the latch pair's channel charge, drawn from DIN and DREF as the pair turns on when TL rises to VDD and given back as it turns off on the reset edge, when TL falls to a threshold above the P output and X1 and X2 fall to VSS. That charge grows with the pair's gate area and its overdrive near 1 V, and each P output can restore it only with its branch current of 10 uA, first with its nfet load cut off and then with the preamp's time constant. The gate area is therefore the main lever on both the kick and the return, and the pair's matching pulls the other way. The latch pair was cut from 16/0.5 um to 8/0.35 um (2.8 um2 against 8 um2) and the clocked tail from 8/0.35 um to 4/0.35 um. The preamp, the cross-coupled pairs and the resets are unchanged, and the P tile keeps its rows (doc/layout_notes.md 2.12). The patch is sweeps/attempts/pfet_latch_8u_0u35.patch, made against commit c2aee15, and the tree is commit 95b0107. Its figures come from `signoff sim signoff/atrex.toml decision aperture noise headroom --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/pfet_8u_0u35` on that commit after `make layout` (decision, aperture and headroom on the extracted array, noise on the schematic), and they are given in the table below.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| P decision, 1 mV (ns) | 0.87 | 1.29 | 1.14 | 0.72 | 0.97 |
| N decision, 1 mV (ns) | 0.85 | 1.16 | 0.92 | 0.70 | 0.78 |
| P sampling delay (ns) | 0.28 | 0.44 | 0.39 | 0.20 | 0.60 |
| N sampling delay (ns) | 0.27 | 0.45 | 0.42 | 0.14 | 0.44 |
| P less N sampling delay, skew_ns (ns) | 0.09 | -0.13 | -0.07 | 0.10 | 0.18 |
| aperture search_ok | 1 | 1 | 1 | 1 | 1 |
| tap 1 pair VSD - VDSAT during integration (mV) | 262 | 433 | 517 | 64 | -30 |
| P output return after the reset edge (ns) | 4.95 | 4.54 | 3.88 | 5.10 | 5.22 |
| reset window, p_return_limit_ns (ns) | 4.34 | 4.22 | 4.21 | 4.40 | 4.49 |
| tap 1 pair VSD - VDSAT in reset (mV) | 327 | 468 | 544 | 158 | 38 |
| P tail VDS - VDSAT (mV) | 468 | 254 | 197 | 682 | 537 |
| smallest tail VDS - VDSAT (mV) | 200 | 181 | 197 | 211 | 155 |
| VIN load (pF) | 0.223 | 0.221 | 0.227 | 0.229 | 0.232 |
| P preamp time constant (ns) | 0.45 | 0.51 | 0.42 | 0.39 | 0.36 |
| time constant skew (ns) | 0.08 | 0.03 | 0.00 | 0.11 | 0.19 |
| effective gain, P | 1.95 | 1.60 | 1.70 | 2.28 | 1.75 |
| latch pair sigma / effective gain (mV) | 4.72 | 5.74 | 5.42 | 4.04 | 5.24 |
| P noise, total (mV rms) | 0.53 | 0.47 | 0.44 | 0.61 | 0.68 |

Both rows are met at five corners. The P decision takes 1.29 ns at worst (ss_cold), and the skew lies between -0.13 ns and 0.18 ns, because the smaller pair integrates more slowly and moves the P sampling instant later. The kicks fell by less than the gate area. The tap 1 pair now stays saturated through the integration at ff_hot (64 mV) but not at fs_hot (-30 mV, against -82 mV), and the return shortened by 1.1 ns to 2.0 ns but still misses the window at four corners, by 0.3 ns to 0.7 ns, and fits only at sf_cold. The return is a common-mode recovery, because the reset kick is common to DIN and DREF and the 1 mV criterion applies to each.

The effective gain hardly moved with the gate (1.60 against 1.59 at ss_cold), so the smaller pair's sigma of sqrt(2) x 10.89 mV um / sqrt(2.8 um2) = 9.2 mV reaches VIN as 4.0 mV to 5.7 mV, over the 3.2 mV budget at every corner. A threshold run of 4 mismatch samples (`signoff sim signoff/atrex.toml threshold --corner ss_cold,fs_hot --samples 4 -j 2 --out build/signoff/pfet_8u_0u35_threshold`, commit 95b0107, extracted array) gives the sigma of taps 1, 2 and 3 as 3.7 mV, 7.8 mV and 12.7 mV at ss_cold and 2.4 mV, 9.1 mV and 6.8 mV at fs_hot. The largest |mean| + 3 sigma is 43.1 mV at tap 3 at ss_cold, over 35 mV, and 28.3 mV at fs_hot (tap 2), against 19.7 mV at worst over taps 4 to 7. A 4-sample sigma scatters by about 40 %, so the attempts' spreads at one tap are not told apart by these runs (3.24). No decision flipped on a repeat (repeat_flips 0 in all 8 runs).

The attempt meets decision_time and sampling_skew at five corners and fails L1 on both checks (3.24).

**3.24 Recorded attempt: the smallest latch gate and wider P loads.** Attempt 3.23 showed the kicks and the return falling with the gate area but not far enough, so this attempt takes every lever on L1 at once, to find whether candidate (b) can pass L1 at all within the slice's 20 devices. The latch pair is cut to 4/0.35 um (1.4 um2, two 2 um fingers a side), the clocked tail to 2/0.35 um, and the P diode loads are widened from 4/2 um to 5/2 um, which lowers the P output common mode by 20 mV to 30 mV (noise bench cm_p, 0.668 V at fs_hot) for the tap 1 pair's headroom and gives the loads more gm for the return. The cross-coupled pairs and the resets are unchanged. The patch is sweeps/attempts/pfet_latch_4u_0u35_loads_5u.patch, made against commit c2aee15, and the tree is commit afe3832. Its figures come from `signoff sim signoff/atrex.toml decision aperture noise headroom --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/pfet_4u_0u35` on that commit after `make layout` (decision, aperture and headroom on the extracted array, noise on the schematic), and they are given in the table below. "no edge" is the bench's 1e9 ns, printed when the 1 mV Q edge is not found because the slice decides the other way.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| P decision, 1 mV below the tap (ns) | no edge | no edge | no edge | 1.24 | no edge |
| P decision, 1 mV above the tap (ns) | 1.10 | 1.64 | 1.46 | 0.91 | 1.21 |
| N decision, 1 mV (ns) | 0.85 | 1.16 | 0.91 | 0.69 | 0.77 |
| P sampling delay (ns) | 0.37 | 0.59 | 0.54 | 0.26 | 0.67 |
| N sampling delay (ns) | 0.27 | 0.45 | 0.41 | 0.14 | 0.44 |
| P less N sampling delay, skew_ns (ns) | 0.18 | 0.25 | 0.18 | 0.17 | 0.27 |
| aperture search_ok | 1 | 1 | 1 | 1 | 1 |
| tap 1 pair VSD - VDSAT during integration (mV) | 323 | 474 | 553 | 146 | 36 |
| P output return after the reset edge (ns) | 4.09 | 3.71 | 3.14 | 4.29 | 4.32 |
| reset window, p_return_limit_ns (ns) | 4.43 | 4.37 | 4.36 | 4.47 | 4.56 |
| tap 1 pair VSD - VDSAT in reset (mV) | 350 | 488 | 565 | 186 | 66 |
| P tail VDS - VDSAT (mV) | 471 | 256 | 199 | 685 | 542 |
| smallest tail VDS - VDSAT (mV) | 200 | 181 | 199 | 211 | 155 |
| VIN load (pF) | 0.223 | 0.221 | 0.227 | 0.228 | 0.231 |
| P preamp gain, tap 1 | 1.31 | 1.24 | 1.36 | 1.38 | 1.23 |
| P preamp time constant (ns) | 0.46 | 0.52 | 0.43 | 0.40 | 0.39 |
| time constant skew (ns) | 0.07 | 0.02 | 0.01 | 0.10 | 0.16 |
| effective gain, P | 1.80 | 1.50 | 1.58 | 2.14 | 1.85 |
| latch pair sigma / effective gain (mV) | 7.21 | 8.70 | 8.26 | 6.07 | 7.05 |
| P noise, total (mV rms) | 0.55 | 0.49 | 0.46 | 0.63 | 0.66 |

This slice passes both checks of L1 at five corners. The tap 1 pair keeps 36 mV of saturation margin through the integration at fs_hot and 146 mV at ff_hot, and the P output is back within 1 mV of its rest 0.18 ns (ff_hot) to 1.22 ns (sf_cold) inside the reset window. It fails both rows. With 1 mV at its input the P slice decides the wrong way at four corners, so decision_time is not measured, and its systematic offset at tap 1 on the extraction is therefore above 1 mV. The small pair integrates slowly and the P slice now samples 0.17 ns to 0.27 ns after the N slice, over 0.2 ns at ss_cold and fs_hot. Its pair sigma of sqrt(2) x 10.89 mV um / sqrt(1.4 um2) = 13.0 mV reaches VIN as 6.1 mV to 8.7 mV, against the 3.2 mV budget. A threshold run of 4 mismatch samples (`signoff sim signoff/atrex.toml threshold --corner ss_cold,fs_hot --samples 4 -j 2 --out build/signoff/pfet_4u_0u35_threshold`, commit afe3832, extracted array) gives the sigma of taps 1, 2 and 3 as 1.5 mV, 10.7 mV and 7.0 mV at ss_cold and 5.7 mV, 7.6 mV and 7.9 mV at fs_hot. The largest |mean| + 3 sigma is 32.7 mV at tap 2 at ss_cold and 26.9 mV at fs_hot (tap 3), inside 35 mV, and 20.4 mV at worst over taps 4 to 7. No decision flipped on a repeat. The 4-sample spreads of the three attempts do not rank with their latch budgets (a tap 1 sigma of 1.5 mV at ss_cold is unlikely for a latch term of 8.7 mV), and the cause was not separated. The spread at fs_hot must therefore be judged on the row's 20 samples before the latch budget of section 5 is taken as the bound on it.

Across the three attempts the return falls with the latch gate area (6.93 ns, 4.95 ns and 4.09 ns at tt for 8, 2.8 and 1.4 um2), while the effective gain stays between 1.5 and 2.4 at every size, so the latch offset at VIN grows as one over the square root of the gate area. If the effective gain stays near 1.59 at ss_cold, as it did from 1.4 um2 to 8 um2, the 3.2 mV budget needs a gate of at least 9.2 um2 (5.1 mV of pair sigma), while L1 was passed only at 1.4 um2 with the 5/2 um loads and missed at 2.8 um2 with the 4/2 um loads. No size of the pair tried meets both, and the trend of the three leaves no size between them that could. The clocked tail and the loads were changed together with the gate in 3.23 and here, so their own share of the return is not separated, but the loads can be widened only as far as the P gain and the tap 1 headroom allow. Within the slice's 20 devices candidate (b) passed L1 only with a latch that misses decision_time, sampling_skew and the offset budget. No attempt passes L1 and both rows at five corners.

Attempt 3.23 is the best of the three, because it is the only one that meets decision_time and sampling_skew at five corners. It fails L1, so it is not acceptable at 100 MS/s, and its 4-sample threshold check puts tap 3 over 35 mV at ss_cold. Candidate (b) is therefore not kept, and the nfet latch of 3.21 stays (3.27). At 50 MS/s its reset phase is 5 ns longer, which every return of the three attempts fits.

**3.25 The first pfet record found no effective gain away from tt.** The branch of 3.22 took the effective gain search from before its mend (doc/bench_notes.md 2.12), so the search removed the kit's corner shift of VTH0 from one latch device of each slice, both slices decided one way over the whole +-20 mV bracket away from tt, and the bench printed no noise figure there. The "Too many iterations without convergence" that follows each search step comes from the step's `stop when` condition, at tt too, and is not a fault. With the mended search (commit d92c01c, the same change as commit 05f4906) the noise bench gives both effective gains at five corners for every attempt of 3.22 to 3.24.

**3.26 Effective gain from VIN to the latch gate.** The noise bench used to refer the latch part of the noise to VIN by the preamp's DC gain with the latch in reset, which misses the latch's kick and its share of the preamp output charge (review finding F2). It now measures the effective gain during a decision (benches/effective_gain.sp). Kit buffers fire both latches at 0.2 ns, VIN comes through the 200 ohm source, and each step is a short transient from the operating point at its VIN that is read once Q and QB of both slices have parted. The VIN thresholds of the P slice at tap 1 and the N slice at tap 7 are bisected to 9.8 uV with no shift and with a threshold shift of +10 mV and -10 mV on the latch device on DIN (xm2, delvto). Each sign gives 10 mV over the move of the threshold, and the lower of the two refers the latch noise. If the two signs differ by more than 10 %, the bench prints no input_noise_mv. The DC gains, their rows and the preamp part of the noise are unchanged. The bench takes 6 s to 12 s a corner.

The figures are given in the table below, from `signoff sim signoff/atrex.toml noise --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/noise5` on commit 05f4906 and again on commit 7e63a63, which gave the same figures (schematic).

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| P preamp DC gain, tap 1 | 1.43 | 1.35 | 1.48 | 1.48 | 1.25 |
| P effective gain, +10 mV | 1.770 | 1.743 | 1.870 | 1.773 | 1.581 |
| P effective gain, -10 mV | 1.776 | 1.752 | 1.870 | 1.779 | 1.599 |
| N preamp DC gain, tap 7 | 3.25 | 2.89 | 2.84 | 3.55 | 3.60 |
| N effective gain, +10 mV | 4.888 | 3.916 | 3.814 | 5.835 | 5.902 |
| N effective gain, -10 mV | 4.819 | 3.842 | 3.744 | 5.802 | 5.902 |
| P noise, latch part (mV rms) | 0.25 | 0.16 | 0.18 | 0.42 | 0.40 |
| P noise, total (mV rms) | 0.49 | 0.43 | 0.41 | 0.63 | 0.66 |
| N noise, latch part (mV rms) | 0.09 | 0.08 | 0.09 | 0.11 | 0.10 |
| N noise, total (mV rms) | 0.39 | 0.36 | 0.37 | 0.42 | 0.40 |
| input noise, worse slice (mV rms) | 0.49 | 0.43 | 0.41 | 0.63 | 0.66 |

The effective gain of the P slice is 1.20 to 1.30 times its DC gain, and that of the N slice 1.32 to 1.64 times, so the latch part falls at every corner. The worst input noise is 0.66 mV at fs_hot, against 0.73 mV with the DC gain (section 2). The two signs agree within 1.1 % for the P slice and 1.9 % for the N slice, and with no shift the thresholds lie 0.13 mV (P) and 0.28 mV (N) or less from their taps.

The plan's latch offset budget is the latch pair's sigma divided by the effective gain, at most 3.2 mV. With the kit's matching constants a pair has sqrt(2) times the single-device constant over sqrt(WL), which gives 3.77 mV for the P latch's nfet_01v8_lvt pair (12/0.35 um) and 7.70 mV for the N latch's pfet_01v8_lvt pair (10/0.4 um). Referred to VIN they give the figures in the table below (mV).

| latch pair | referred by | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| P, nfet 12/0.35 um | effective gain | 2.13 | 2.16 | 2.01 | 2.13 | 2.38 |
| P, nfet 12/0.35 um | DC gain | 2.64 | 2.80 | 2.54 | 2.54 | 3.02 |
| N, pfet 10/0.4 um | effective gain | 1.60 | 2.00 | 2.06 | 1.33 | 1.30 |
| N, pfet 10/0.4 um | DC gain | 2.37 | 2.66 | 2.71 | 2.17 | 2.14 |

Both latches meet the budget at every corner, and the P latch keeps 0.82 mV of it at fs_hot, its worst corner, where the DC gain left 0.18 mV. A pfet StrongARM for the P slice would need an effective gain of at least 1.24 with a 20/0.75 um pair (sigma 3.98 mV) and at least 1.70 with a 16/0.5 um pair (sigma 5.45 mV). The noise bench measures that gain for whichever P latch it holds, since the P latch's clock net and device model are set in one section of benches/noise.sp.

**3.27 Choice of the P latch.** The two candidates were judged on the same rows at the five corners, the nfet StrongARM on CK with lighter X nodes (3.19 to 3.21) and a pfet StrongARM on CKB like the N slice's (3.22 to 3.24). The best attempt of each on the two rows is given in the table below, from the runs named in those notes (decision, aperture and threshold on the extracted array, noise on the schematic, threshold from 4 samples at ss_cold and fs_hot).

| figure | limit | 3.21, nfet, smallest resets | 3.20, nfet, no X resets | 3.23, pfet 8/0.35 um |
|---|---|---|---|---|
| P decision, 1 mV, worst (ns) | 2 | 2.36 (ss_cold) | 1.99 (ss_cold) | 1.29 (ss_cold) |
| P less N sampling delay (ns) | within 0.2 | 0.26 to 0.67 | 0.11 to 0.37 | -0.13 to 0.18 |
| input noise, worst (mV rms) | 1 | 0.68 (fs_hot) | 2.39 (fs_hot, DC gain) | 0.68 (fs_hot) |
| latch pair sigma over effective gain, worst (mV) | 3.2 | 2.38 | not run | 5.74 |
| tap 1 pair margin during the integration, worst (mV) | 0 | not run | not run | -30 (fs_hot) |
| P output return after the reset edge less its window at 100 MS/s, worst (ns) | 0 | not run | not run | +0.73 (fs_hot) |
| largest \|mean\| + 3 sigma, taps 1 to 3, 4 samples (mV) | 35 | 17.9 | not run | 43.1 |

No attempt meets decision_time and sampling_skew while the noise row, the threshold rows and, for the pfet latch, review finding L1 hold. The nfet latch cannot reach both rows because its pair sits at the P preamp's output common mode of 0.63 V to 0.70 V, and the lever that gains most (no X resets) takes the first phase of the integration with it, which the noise estimate needs at the fast-pfet corners. The pfet latch reaches both rows, but its channel charge kicks the P outputs up toward the tap 1 pair's triode edge as it fires and down below the nfet loads' threshold as it resets, and its gate is then too small to match (3.24). The nfet latch of 3.21 is kept, since it holds every other row with margin, and decision_time and sampling_skew stay listed with the kept slice's figures. Its threshold rows on the extraction at five corners, with 20 samples, are 13.9 mV at worst over taps 1 to 3 and 19.7 mV over all taps (tap 7, sf_cold), from `make threshold-compare JOBS=5` on commit 9033c9a (doc/thresholds.md). The measurements of L1 (the decision bench's latch_pair_margin_t1_mv and p_return_ns and the aperture bench's p_return_limit_ns) stand in the pfet attempts' patches only, because L1 is a condition on the pfet latch. The nfet latch kicks the P outputs down as it fires, away from the triode edge (design review, L1).
