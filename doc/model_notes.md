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
| D2, D1, D0 | logic output | binary code, one clock cycle after its sample |

## 3 Parameters

The parameters and their defaults are given in the table below. The default thresholds are the ideal taps with no offset.

| parameter | default | unit | meaning |
|---|---|---|---|
| TAP_1 to TAP_7 | k / 8 | fraction of VRH - VRL | ladder tap k above VRL |
| OFFSET_1 to OFFSET_7 | 0 | V | input-referred offset of slice k |
| T_SAMPLE_P | 0.56 | ns | CLK rising to the sampling instant, taps 1 to 3 |
| T_SAMPLE_N | 0.25 | ns | CLK rising to the sampling instant, taps 4 to 7 |
| T_FIRE | 0.87 | ns | CLK rising to the latch firing edge |
| T_DECIDE_P | 0.83 | ns | firing edge to Q with 1 mV at the input, taps 1 to 3 |
| T_DECIDE_N | 0.53 | ns | firing edge to Q with 1 mV at the input, taps 4 to 7 |
| TAU_REGEN | 0.06 | ns | latch regeneration time constant |
| T_RESET | 1.06 | ns | CLK falling to Q at its reset level |
| SUPPLY_MIN | 1.7 | V | lowest supply at which the slices decide |

The timing defaults are typical-corner figures of the transistor benches, as listed below. T_FIRE to T_RESET set when D[2:0] and the slice outputs move, and none of them moves a threshold. T_SAMPLE_P and T_SAMPLE_N move the thresholds only for a moving input, by the slope of VIN times the delay. The model stops with an error if either is negative.

| parameter | source | netlist |
|---|---|---|
| T_SAMPLE_P | aperture bench, delay_p_ns at tt (0.558 ns) | extracted |
| T_SAMPLE_N | aperture bench, delay_n_ns at tt (0.249 ns) | extracted |
| T_FIRE | clkgen bench, t_fire_ns at tt (0.87 ns) | extracted |
| T_DECIDE_P | decision bench, decision_p_1mv_ns at tt (0.825 ns) | schematic |
| T_DECIDE_N | decision bench, decision_n_1mv_ns at tt (0.526 ns) | schematic |
| TAU_REGEN | decision bench at tt, (t at 0.1 mV - t at 1 mV) / ln 10: 0.077 ns for the P slice, 0.034 ns for the N slice | schematic |
| T_RESET | ramp bench at tt, hold margin 0.97 ns plus the 0.094 ns hold of the input flip-flop, the time from CLK falling to the first slice output leaving its decision, in the CI run before the encoder was routed (the datasheet's CI run reads t_reset_ns = 1.02 ns there) | extracted |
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

The figures at the five corners are given in the table below, from `signoff sim signoff/atrex.toml aperture --corner C` for each corner, on the extracted array with the schematic bias and clock generator. search_ok is 1 at every corner.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| threshold_p_mv | -0.09 | 1.66 | -0.09 | -0.16 | -0.34 |
| threshold_n_mv | 0.84 | 0.72 | 0.72 | 1.09 | 0.91 |
| delay_p_rise_ns | 0.569 | 0.527 | 0.550 | 0.528 | 1.054 |
| delay_p_fall_ns | 0.546 | 0.708 | 0.512 | 0.496 | 1.013 |
| delay_n_rise_ns | 0.274 | 0.459 | 0.386 | 0.147 | 0.439 |
| delay_n_fall_ns | 0.224 | 0.401 | 0.406 | 0.109 | 0.398 |
| delay_p_ns | 0.558 | 0.617 | 0.531 | 0.512 | 1.033 |
| delay_n_ns | 0.249 | 0.430 | 0.396 | 0.128 | 0.418 |
| skew_rise_ns | 0.296 | 0.067 | 0.164 | 0.381 | 0.615 |
| skew_fall_ns | 0.322 | 0.308 | 0.105 | 0.387 | 0.615 |
| skew_ns | 0.322 | 0.308 | 0.164 | 0.387 | 0.615 |
| delay_p_full_ns | 0.170 | 0.342 | 0.125 | 0.408 | 1.028 |
| delay_n_full_ns | -0.298 | -0.282 | -0.136 | -0.128 | 0.184 |

The plan allows at most 0.2 ns between the P and N instants. That holds only at sf_cold (section 8.3). The P slice samples later than the N slice at every corner, and most at fs_hot, the corner with the slowest nfets, of which the P slice's latch is built.

The instant depends on how far VIN came from. A ramp from rest at the far reference gives an earlier instant than a ramp from one LSB away, by up to 0.74 ns for the N slice (ss_cold) and up to 0.39 ns for the P slice (sf_cold). At 63 mV/ns, 0.74 ns is 47 mV of threshold error on the moving input, more than the specification's 35 mV. The likely cause is overload recovery: a preamp driven far to one side is slow to return, so a slice that has seen a large input lags further. The model has one delay for each polarity and samples at the one-LSB means, so it does not show this error on full-scale fast inputs. The full-scale figures are printed for that reason.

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

The figures at the four corners are given in the table below (`make model-corners`, which runs `signoff sim signoff/atrex.toml model` at the four corners into build/signoff/model_corners). The taps and offsets come from the extracted array, the core thresholds from the extracted array with the schematic bias and clock generator, and the model thresholds from the model.

| figure | tt | ss_cold | sf_cold | ff_hot |
|---|---|---|---|---|
| taps 1 to 7 (V) | 0.6 to 1.2, ideal within 1 uV | same | same | same |
| offsets, taps 1 to 3 (mV) | -0.5 | -0.5 | -0.5 | -0.5 |
| offsets, taps 4 to 7 (mV) | 1.5 | 0.5 | 0.5 | 1.5 |
| core threshold errors, taps 1 to 3 (mV) | -0.5 | 1.5 | -0.5 | -0.5 |
| core threshold errors, taps 4 to 7 (mV) | 0.5 | 0.5 | 0.5 | 1.5 |
| threshold_delta_mv | 1.002 | 2.000 | 0.001 | 0.001 |

The sampling figures at the five corners are given in the table below, from `signoff sim signoff/atrex.toml model --corner C` for each corner, with the taps and offsets from the extracted array and the delays from the core with the extracted array.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| t_sample_p_ns | 0.558 | 0.617 | 0.531 | 0.512 | 1.033 |
| t_sample_n_ns | 0.249 | 0.430 | 0.396 | 0.128 | 0.418 |
| crossing_delta_ps | 36.2 | 126.6 | 15.2 | 27.0 | 31.4 |
| threshold_delta_mv | 1.002 | 2.000 | 0.001 | 0.001 | 1.002 |

The largest flip difference, 127 ps at ss_cold, is mostly the P slice's 0.18 ns between its rising and falling ramps there, and the rest the 2.2 mV between the model's tap 1 threshold and the core's.

The threshold row is met at every corner. The largest difference, 2 mV on the P taps at ss_cold, is the P slices' threshold moving up by 2 mV between the bench drivers and the real bias and clock generator. An earlier run of the same bench, with the searches' clock edge at 1 ns instead of 0.3 ns, read 3 mV at tap 3 there, one search step more.

## 6 Ladder bench

The ladder bench (`scripts/model_bench.py ladder`, bench ladder in signoff/atrex.toml) runs the tap deck alone and loads the taps into the model with zero offsets. The record testbench of the model records (tb/atrex_model_records_tb.sv) then converts a slow ramp of 4000 samples from VRL to VRH (0.2 mV a step), and the bench counts the codes. Transition k lies at VRL plus the width of the codes below it, DNL is each of codes 1 to 6's width in LSB less 1, and INL is each transition's distance from VRL + k LSB, all in the ideal LSB of (VRH - VRL) / 8. The bench prints ladder_dnl_lsb and ladder_inl_lsb, the largest magnitudes, and the taps (tap_tk_v).

The project row ladder_inl holds ladder_inl_lsb at 0.06 LSB (6 mV), the systematic threshold-error budget of the plan's error split, which the ladder shares. On the extracted array (`signoff sim signoff/atrex.toml ladder --corner tt,ss_cold,sf_cold,ff_hot`) the taps are ideal within 1 uV and both figures read 0.0000 LSB at all four corners, against a resolution of 0.001 LSB. The extraction holds no wire resistance, and the eight segments are drawn alike.

The planted fault tests/faults/ladder_segment_length.patch types the length of ladder bar R1 (VRL to TAP1) as 18.37 um in place of 16.37 um in layout/atrex_array.tcl. The ladder bench on a patched copy, after `make layout`, reads tap 1 at 0.60977 V, ladder_inl_lsb = 0.098 and ladder_dnl_lsb = 0.014 at all four corners, so the row fails. The array's own LVS (signoff/atrex_array.toml) flags the same slip as a length mismatch of xladder/xr1.

## 7 Run time

The CPU time of each bench run is given in the table below, measured on this machine with one thread for each ngspice process.

| bench | corner | CPU time |
|---|---|---|
| model, before the aperture deck | tt | 65 s to 120 s |
| model, before the aperture deck | tt, ss_cold, sf_cold and ff_hot, run together on five cores (`make model-corners`) | 518 s, about 130 s a corner |
| model | tt, ss_cold, sf_cold, ff_hot, fs_hot, one at a time | 118 s, 108 s, 91 s, 72 s, 65 s |
| aperture | tt, ss_cold, sf_cold, ff_hot, fs_hot, at most two at a time | 70 s, 68 s, 75 s, 57 s, 60 s |
| ladder | tt, ss_cold, sf_cold and ff_hot, run together | 13 s, about 3 s a corner |

The spread at tt comes from separate runs of the same bench on the shared machine. The aperture bench runs 58 transients of 3.3 ns to 5.6 ns and 20 of up to 15 ns, and the model bench's aperture deck the first 58 alone.

## 8 Notes

The problems met while writing the benches are listed below, each with its cause and fix.

**8.1 The first search read an unknown code on every conversion.** Icarus 13 returns 1 from $isunknown of a concatenation such as {d2, d1, d0} even when every bit is known, while it reads a single bit correctly. The testbenches now compare the reduction ^{d2, d1, d0} with x.

**8.2 The encoder registers stayed unknown until the first clock edge.** The first testbench declared RST_N with an initial value of 0, which gives no falling edge, so the asynchronous reset never ran. The testbenches now hold RST_N high at time zero and pulse it low between clock edges.

**8.3 The P and N sampling instants differ by more than 0.2 ns.** The aperture bench reads skew_ns = 0.32 ns at tt, 0.31 ns at ss_cold, 0.39 ns at ff_hot and 0.62 ns at fs_hot, against the plan's 0.2 ns, and 0.16 ns at sf_cold (section 4). The P slice samples later at every corner. The preamp time constants of the two slices lie within 0.1 ns of each other at the four corners of the datasheet's CI run (noise bench), and the P delay is largest at fs_hot, the corner with the slowest nfets, of which the P slice's latch is built. The skew therefore seems to follow the latches more than the preamps, which no bench here separates. The skew is not fixed in this tree. The P slice is being resized for the tap 1 headroom at fs_hot, which will move the P delay, and the aperture bench is to be run again on the resized slice.

**8.4 The first aperture search read every ramp as rising.** ngspice's vector(n) holds 0 to n - 1, not n zeros, so the flag vectors of the searches began as 0, 1, 2 and so on, and every search after the first ran as a rising full-scale ramp. The flag vectors are now 0 * vector(6).

**8.5 The model's ramp search did not compile.** cross is a keyword of SystemVerilog (covergroups), and Icarus rejected it as a variable name with a bare syntax error. The crossing time is now cross_at.
