# Atrex real-number model notes

## 1 Design

rtl/atrex_model.sv is a real-number SystemVerilog model of the converter for the chip's simulations. VIN, VRH, VRL and the supplies are real inputs. Seven slices compare VIN with their thresholds after each rising edge of CLK, and the model instantiates the encoder of the chip (rtl/atrex_encoder.sv), so a bubble or a late slice reaches D[2:0] as it would on silicon. The code of a sample appears on D[2:0] after the next rising edge of CLK, one clock cycle of latency.

Threshold k lies at VRL + TAP_k (VRH - VRL) + OFFSET_k. The tap fractions carry the ladder and the offsets carry each slice's input-referred error, so a ladder from an extraction, a mismatch sample or a measured part can be loaded as parameters. Every slice takes VIN - threshold at its own sampling instant, T_SAMPLE_P (taps 1 to 3) or T_SAMPLE_N (taps 4 to 7) after CLK rises, because the chip has no track-and-hold and each slice decides on VIN as it stood some time after the edge (section 4). Its output goes to 1 when the difference is positive and to 0 when it is negative, T_FIRE + T_DECIDE after the edge (T_DECIDE_P for taps 1 to 3, T_DECIDE_N for taps 4 to 7). Below 1 mV of difference the decision takes TAU_REGEN longer for every factor of e. A decision that would land after CLK has fallen is dropped, and a slice with exactly zero difference keeps its reset level. T_RESET after CLK falls, the P slices (taps 1 to 3) return to 0 and the N slices (taps 4 to 7) to 1, so a capture after the reset reads code 7, as in the chip. While VDD - VSS is below SUPPLY_MIN every slice output is unknown.

## 2 Ports

The ports of atrex_model are listed below.

| port | type | function |
|---|---|---|
| VDD, VSS | real input | supply, in V |
| VIN | real input | signal, in V, sampled T_SAMPLE_P or T_SAMPLE_N after CLK rising |
| VRH, VRL | real input | ladder references, in V |
| CLK | logic input | sampling clock, rising edge starts a conversion |
| RST_N | logic input | asynchronous reset of the encoder registers, active low |
| PD | logic input | power-down, active high: slices at their reset levels, encoder in reset and its wake count (doc/encoder_notes.md section 2) |
| D2, D1, D0 | logic output | binary code, one clock cycle after its sample |

## 3 Parameters

The parameters and their defaults are given in the table below. The default thresholds are the ideal taps with no offset.

| parameter | default | unit | meaning |
|---|---|---|---|
| TAP_1 to TAP_7 | k / 8 | fraction of VRH - VRL | ladder tap k above VRL |
| OFFSET_1 to OFFSET_7 | 0 | V | input-referred offset of slice k |
| T_SAMPLE_P | 0.66 | ns | CLK rising to the sampling instant, taps 1 to 3 |
| T_SAMPLE_N | 0.25 | ns | CLK rising to the sampling instant, taps 4 to 7 |
| T_FIRE | 0.87 | ns | CLK rising to the latch firing edge |
| T_DECIDE_P | 1.68 | ns | firing edge to Q with 1 mV at the input, taps 1 to 3 |
| T_DECIDE_N | 0.83 | ns | firing edge to Q with 1 mV at the input, taps 4 to 7 |
| TAU_REGEN | 0.07 | ns | latch regeneration time constant |
| T_RESET | 1.02 | ns | CLK falling to Q at its reset level |
| T_WAKE | 150 | ns | PD falling to the bias in its conducting state |
| SUPPLY_MIN | 1.7 | V | lowest supply at which the slices decide |

PD high puts every slice output at its reset level T_RESET after PD rises, as the clock generator holds the latches in reset, and no slice decides until T_WAKE after PD falls, while the bias starts from zero current. T_WAKE is the slowest bias start of the plan (0.15 us at fs_hot), not a typical-corner figure, and the encoder's count hides it, since the first sample after the count is taken 17 to 18 cycles (at least 340 ns) after PD falls. Only a fall of PD from 1 starts T_WAKE, so a PD tied low starts biased. The model's encoder is rtl/atrex_encoder.sv, so D follows the same count.

The timing defaults are typical-corner figures of the transistor benches in the CI run on commit bd6b376, as listed below. T_FIRE to T_RESET set when D[2:0] and the slice outputs move, and none of them moves a threshold. T_SAMPLE_P and T_SAMPLE_N move the thresholds only for a moving input, by the slope of VIN times the delay. The model stops with an error if either is negative.

| parameter | source | netlist |
|---|---|---|
| T_SAMPLE_P | aperture bench, delay_p_ns at tt (0.657 ns) | extracted |
| T_SAMPLE_N | aperture bench, delay_n_ns at tt (0.250 ns) | extracted |
| T_FIRE | clkgen bench, t_fire_ns at tt (0.87 ns) | extracted |
| T_DECIDE_P | decision bench, decision_p_1mv_ns at tt (1.677 ns) | extracted |
| T_DECIDE_N | decision bench, decision_n_1mv_ns at tt (0.825 ns) | extracted |
| TAU_REGEN | decision bench at tt, (t at 0.1 mV - t at 1 mV) / ln 10: 0.126 ns for the P slice, 0.015 ns for the N slice, and the mean taken | extracted |
| T_RESET | ramp bench at tt, t_reset_ns (1.020 ns), the time from CLK falling to the first slice output leaving its decision | extracted |
| SUPPLY_MIN | lowest supply of the specification | |

One regeneration constant serves both slice types, and 0.06 ns lies between the two measured values. The decision bench figures above come from `signoff sim signoff/atrex.toml decision --corner tt`, and the aperture figures from `signoff sim signoff/atrex.toml aperture --corner tt` (section 4). The clkgen figure is that of the datasheet's CI run, and the ramp figure that of the CI run before it.

## 4 Sampling instant

Without a track-and-hold, each preamp follows VIN with a lag and its latch decides on the preamp output around its firing edge, so each slice decides on VIN as it stood at an instant of its own after CLK rises. The aperture bench (benches/aperture.sp, bench aperture in signoff/atrex.toml) finds that instant for the tap 1 P slice and the tap 7 N slice on the whole core (benches/core_rig.sp), with the extracted array, the schematic bias and clock generator, the 200 ohm source, the clock buffer and the encoder's input register as loads. There is no mismatch in this bench.

The bench first finds the static threshold of each of the two slices by bisection on a DC level, over +-16 mV about the tap in 9 halvings (62.5 uV). It then drives a ramp of 63 mV/ns, the slope of a full-scale 25 MHz sine at mid-scale, through the 200 ohm source. The ramp starts from rest one LSB before the slice's static threshold and stops one LSB past it. The time at which the source crosses the threshold is bisected against the clock edge, over 3 ns in 10 halvings (2.9 ps), until the slice's decision flips. The delay is that crossing less CLK rising at the core, taken at VDD/2 in the same runs. Because the ramp is taken at the slice's own static threshold, the slice's offset cancels. The delay is referred to the source, so it holds the lag of the 200 ohm source into the VIN load, which both slices share and which cancels in the skew. Each slice is searched with a rising and a falling ramp. Two more searches start from rest at the far reference, a rising ramp from VRL for the N slice and a falling ramp from VRH for the P slice. The bench prints the figures in the table below.

| figure | meaning |
|---|---|
| delay_p_rise_ns, delay_p_fall_ns | tap 1 P slice, rising or falling ramp from one LSB away |
| delay_n_rise_ns, delay_n_fall_ns | tap 7 N slice, the same |
| delay_p_ns, delay_n_ns | mean of each slice's two directions, which the model takes as T_SAMPLE_P and T_SAMPLE_N |
| skew_rise_ns, skew_fall_ns | P delay less N delay, for each direction |
| skew_ns | the larger in magnitude of the two skews, with its sign |
| delay_p_full_ns | tap 1 P slice, falling ramp from rest at VRH |
| delay_n_full_ns | tap 7 N slice, rising ramp from rest at VRL |
| threshold_p_mv, threshold_n_mv | static threshold less the ideal tap |
| search_ok | 1 when no search ended within 1.5 steps of its bracket's edge and every clock edge lay within 1 ns after its source edge |

The figures at the five corners are given in the table below, from the aperture bench of the CI run on commit bd6b376 (.ci/run on a clean clone, `signoff run signoff/atrex.toml`), on the extracted array with the schematic bias and clock generator. search_ok is 1 at every corner. The level searches and ramps read each decision 6 ns after the clock edge and only once T and the slice's QB have parted (doc/slice_notes.md 3.16).

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| threshold_p_mv | -0.03 | -0.03 | 0.03 | 0.03 | -0.03 |
| threshold_n_mv | 0.91 | 0.72 | 0.72 | 1.09 | 1.03 |
| delay_p_rise_ns | 0.681 | 1.165 | 0.679 | 0.437 | 0.937 |
| delay_p_fall_ns | 0.634 | 0.997 | 0.617 | 0.425 | 0.878 |
| delay_n_rise_ns | 0.277 | 0.459 | 0.386 | 0.147 | 0.442 |
| delay_n_fall_ns | 0.224 | 0.401 | 0.406 | 0.112 | 0.398 |
| delay_p_ns | 0.657 | 1.081 | 0.648 | 0.431 | 0.907 |
| delay_n_ns | 0.250 | 0.430 | 0.396 | 0.130 | 0.420 |
| skew_rise_ns | 0.404 | 0.706 | 0.293 | 0.290 | 0.495 |
| skew_fall_ns | 0.410 | 0.597 | 0.211 | 0.313 | 0.480 |
| skew_ns | 0.410 | 0.706 | 0.293 | 0.313 | 0.495 |
| delay_p_full_ns | 0.115 | 0.423 | 0.122 | 0.135 | 0.670 |
| delay_n_full_ns | -0.298 | -0.282 | -0.136 | -0.131 | 0.184 |

The plan allows at most 0.2 ns between the P and N instants, and the row sampling_skew misses it at every corner (signoff/pending). The P slice samples later than the N slice at every corner, by 0.71 ns at ss_cold, where its nfet latch is slowest. Its latch runs from a preamp common mode near 0.65 V, which the tap 1 headroom at fs_hot sets (doc/slice_notes.md 3.12 and 3.16).

The instant depends on how far VIN came from. A ramp from rest at the far reference gives an earlier instant than the same direction from one LSB away, by up to 0.74 ns for the N slice and 0.57 ns for the P slice (both at ss_cold). At 63 mV/ns, 0.74 ns is 47 mV of threshold error on the moving input, more than the specification's 35 mV for the static threshold. The likely cause is overload recovery: a preamp driven far to one side is slow to return, so a slice that has seen a large input lags further. The model has one delay for each polarity and samples at the one-LSB means, so it does not show this error on full-scale fast inputs. The full-scale figures are printed for that reason, and signoff/pending lists the finding.

## 5 Model bench

The model bench (`scripts/model_bench.py model`, bench model in signoff/atrex.toml) loads the model from transistor runs at one corner and compares it with the core at that corner. It runs four ngspice decks and one Icarus testbench, each in the bench's own folder, as follows.

1. The tap deck is benches/array.sp with an operating point in place of the search: the extracted array with the bench drivers for the bias and clocks. Tap fraction k is (V(tapk) - VRL) / (VRH - VRL), from the extraction's nets tap1 to tap7.
2. The array deck is benches/array.sp itself and finds each slice's threshold by bisection (benches/threshold_search.sp). Offset k is threshold k less V(tapk).
3. The core deck is benches/threshold.sp, the whole core (benches/core_rig.sp) with the extracted array and the schematic bias and clock generator, with the same search. Its thresholds are the reference.
4. The aperture deck is benches/aperture.sp without its full-scale ramps (aperture_full = 0, set in a control block ahead of the deck's own). It gives the four one-LSB delays and the static thresholds of taps 1 and 7 on the core (section 4). T_SAMPLE_P and T_SAMPLE_N are the means of each slice's two directions, so they equal the aperture bench's delay_p_ns and delay_n_ns.
5. tb/atrex_model_search.sv runs the model with those taps, offsets and sampling delays, and bisects each threshold over half an LSB either side of its ideal tap in 12 halvings (24 uV), one clocked conversion per step, reading the code after the latency. It then runs the aperture deck's four ramps on the model, each crossing the core's static threshold of tap 1 or tap 7 at 63 mV/ns, and bisects the crossing time at which the model's decision flips, over 3 ns in 12 halvings. VIN follows the ramp in 1 ps steps, so a flip time is good to about 1 ps.

The taps, offsets and sampling delays reach the model as parameters on the Icarus command line, which is kept in the run folder as search.cmd.

The decks are built from the project's own decks at run time. The title line and .end are dropped, the includes are expanded, and the subcircuits that signoff supplies in $SIGNOFF_NETLIST are left out. The deck then includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the two kit cells of the rigs (sky130_fd_sc_hd__clkbuf_4 and sky130_fd_sc_hd__dfrtn_1), taken from the kit's cell netlist, since a command bench's netlist holds only the listed blocks. The core and array decks run side by side as two ngspice processes, and the aperture deck starts when the first of them ends, so the bench never runs more than two. There is no mismatch in this bench, so the search brackets each tap by +-8 mV in 4 halvings (1 mV) and skips the repeat of the threshold bench. The search's wide retry over +-128 mV still catches a result at the bracket's edge. benches/threshold.sp and benches/array.sp keep the default of +-16 mV in 5 halvings and the repeat.

The bench prints threshold_delta_mv, the largest |model threshold - core threshold| over the seven taps, and for each tap k tap_tk_v, offset_tk_mv, model_tk_v and core_tk_v. The specification's model_agreement row holds threshold_delta_mv at 10 mV at every corner. The search steps of both decks are 1 mV, so the figure moves in steps of 1 mV. It also prints t_sample_p_ns and t_sample_n_ns, the flip times model_cross_NAME_ns and core_cross_NAME_ns of the four ramps (NAME is p_rise, p_fall, n_rise or n_fall), and crossing_delta_ps, the largest |model flip - core flip| of the four. That figure holds half of each slice's difference between its directions, since the model has one delay for both, and the model's threshold less the core's static threshold over the slope, at 15.9 ps a millivolt.

The figures at the five corners are given in the table below, from the model bench of the CI run on commit bd6b376. The taps and offsets come from the extracted array with bench drivers, the core thresholds and the sampling delays from the core with the extracted array and the schematic bias and clock generator, and the model thresholds from the model.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| taps 1 to 7 (V) | 0.6 to 1.2, ideal within 1 uV | same | same | same | same |
| offsets, taps 1 to 3 (mV) | -0.5 | -0.5 | -0.5 | +0.5, -0.5, +0.5 | +0.5, -0.5, +0.5 |
| offsets, taps 4 to 7 (mV) | 1.5 | 0.5 | 0.5 | 1.5 | 1.5 |
| core threshold errors, taps 1 to 3 (mV) | -0.5, -0.5, +0.5 | -0.5 | +0.5, -0.5, +0.5 | +0.5, -0.5, +0.5 | -0.5 |
| core threshold errors, taps 4 to 7 (mV) | +0.5, +1.5, +0.5, +0.5 | 0.5 | 0.5 | 1.5 | 1.5 |
| threshold_delta_mv | 1.001 | 0.001 | 1.000 | 0.001 | 1.000 |
| t_sample_p_ns | 0.657 | 1.081 | 0.648 | 0.431 | 0.907 |
| t_sample_n_ns | 0.250 | 0.430 | 0.396 | 0.130 | 0.420 |
| crossing_delta_ps | 36.9 | 77.5 | 23.3 | 24.8 | 39.5 |

The threshold row is met at every corner, within one search step of 1 mV. The largest flip difference, 78 ps at ss_cold, is mostly the P slice's 0.17 ns between its rising and falling ramps there, which the model's single delay splits. Before the threshold search ended each step on a decided latch, the core search read undecided P latches at ss_cold as low and put taps 1 to 3 about 39 mV high there, which this row caught (doc/slice_notes.md 3.16, doc/bench_notes.md 2.11).

After the PD port was added, `signoff sim signoff/atrex.toml model --corner tt --out build/signoff/model_pd` on commit 0d5deb2 printed threshold_delta_mv = 1.001 and crossing_delta_ps = 36.9, equal to the tt column above, with the model_agreement row met (extracted array, schematic bias and clock generator). The model bench builds its core deck from benches/threshold.sp and its aperture deck from benches/aperture.sp, which place atrex_core through benches/core_rig.sp, so the core's own PD port reaches this bench only with those benches.

## 6 Ladder bench

The ladder bench (`scripts/model_bench.py ladder`, bench ladder in signoff/atrex.toml) runs the tap deck alone and loads the taps into the model with zero offsets. The record testbench of the model records (tb/atrex_model_records_tb.sv) then converts a slow ramp of 4000 samples from VRL to VRH (0.2 mV a step), and the bench counts the codes. Transition k lies at VRL plus the width of the codes below it, DNL is each of codes 1 to 6's width in LSB less 1, and INL is each transition's distance from VRL + k LSB, all in the ideal LSB of (VRH - VRL) / 8. The bench prints ladder_dnl_lsb and ladder_inl_lsb, the largest magnitudes, and the taps (tap_tk_v).

The project row ladder_inl holds ladder_inl_lsb at 0.06 LSB (6 mV), the systematic threshold-error budget of the plan's error split, which the ladder shares. On the extracted array (`signoff sim signoff/atrex.toml ladder --corner tt,ss_cold,sf_cold,ff_hot`) the taps are ideal within 1 uV and both figures read 0.0000 LSB at all four corners, against a resolution of 0.001 LSB. The extraction holds no wire resistance, and the eight segments are drawn alike.

The planted fault tests/faults/ladder_segment_length.patch types the length of ladder bar R1 (VRL to TAP1) as 18.37 um in place of 16.37 um in layout/atrex_array.tcl. The ladder bench on a patched copy, after `make layout`, reads tap 1 at 0.60977 V, ladder_inl_lsb = 0.098 and ladder_dnl_lsb = 0.014 at all four corners, so the row fails. The array's own LVS (signoff/atrex_array.toml) flags the same slip as a length mismatch of xladder/xr1.

## 7 Run time

The time of each bench run in the CI run on commit bd6b376 is given in the table below (`make bench-times` on that run, first to last file of each run folder, with one process per core). The model bench runs at most two ngspice processes at once.

| bench | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| model | 74 s | 74 s | 86 s | 66 s | 60 s |
| aperture | 68 s | 70 s | 76 s | 57 s | 49 s |
| ladder | 2 s | 1 s | 2 s | 1 s | 1 s |

The aperture bench runs 58 transients of 6.3 ns to 8.6 ns and 20 of up to 18 ns, and the model bench's aperture deck the first 58 alone.

## 8 Notes

The problems met while writing the benches are listed below, each with its cause and fix.

**8.1 The first search read an unknown code on every conversion.** Icarus 13 returns 1 from $isunknown of a concatenation such as {d2, d1, d0} even when every bit is known, while it reads a single bit correctly. The testbenches now compare the reduction ^{d2, d1, d0} with x.

**8.2 The encoder registers stayed unknown until the first clock edge.** The first testbench declared RST_N with an initial value of 0, which gives no falling edge, so the asynchronous reset never ran. The testbenches now hold RST_N high at time zero and pulse it low between clock edges.

**8.3 The P and N sampling instants differ by more than 0.2 ns.** On the first P slice the aperture bench read skew_ns = 0.32 ns at tt, 0.31 ns at ss_cold, 0.39 ns at ff_hot and 0.62 ns at fs_hot, against the plan's 0.2 ns, and 0.16 ns at sf_cold. The P slice samples later at every corner, and most where its nfet latch is slowest. The P slice was then resized for the tap 1 headroom at fs_hot, which lowered the common mode at its latch input and slowed the latch, and then sped back up by its latch pair and tile (doc/slice_notes.md 3.12, 3.16 and 3.17). The skew of the present slice is 0.29 ns to 0.71 ns (section 4), and the row sampling_skew is listed in signoff/pending.

**8.4 The first aperture search read every ramp as rising.** ngspice's vector(n) holds 0 to n - 1, not n zeros, so the flag vectors of the searches began as 0, 1, 2 and so on, and every search after the first ran as a rising full-scale ramp. The flag vectors are now 0 * vector(6).

**8.5 The model's ramp search did not compile.** cross is a keyword of SystemVerilog (covergroups), and Icarus rejected it as a variable name with a bare syntax error. The crossing time is now cross_at.
