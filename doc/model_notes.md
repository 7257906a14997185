# Atrex real-number model notes

## 1 Design

rtl/atrex_model.sv is a real-number SystemVerilog model of the converter for the chip's simulations. VIN, VRH, VRL and the supplies are real inputs. Seven slices compare VIN with their thresholds on the rising edge of CLK, and the model instantiates the encoder of the chip (rtl/atrex_encoder.sv), so a bubble or a late slice reaches D[2:0] as it would on silicon. The code of a sample appears on D[2:0] after the next rising edge of CLK, one clock cycle of latency.

Threshold k lies at VRL + TAP_k (VRH - VRL) + OFFSET_k. The tap fractions carry the ladder and the offsets carry each slice's input-referred error, so a ladder from an extraction, a mismatch sample or a measured part can be loaded as parameters. On each rising edge of CLK every slice takes VIN - threshold. Its output goes to 1 when the difference is positive and to 0 when it is negative, T_FIRE + T_DECIDE after the edge (T_DECIDE_P for taps 1 to 3, T_DECIDE_N for taps 4 to 7). Below 1 mV of difference the decision takes TAU_REGEN longer for every factor of e. A decision that would land after CLK has fallen is dropped, and a slice with exactly zero difference keeps its reset level. T_RESET after CLK falls, the P slices (taps 1 to 3) return to 0 and the N slices (taps 4 to 7) to 1, so a capture after the reset reads code 7, as in the chip. While VDD - VSS is below SUPPLY_MIN every slice output is unknown.

## 2 Ports

The ports of atrex_model are listed below.

| port | type | function |
|---|---|---|
| VDD, VSS | real input | supply, in V |
| VIN | real input | signal, in V, sampled on CLK rising |
| VRH, VRL | real input | ladder references, in V |
| CLK | logic input | sampling clock, rising edge samples |
| RST_N | logic input | asynchronous reset of the encoder registers, active low |
| D2, D1, D0 | logic output | binary code, one clock cycle after its sample |

## 3 Parameters

The parameters and their defaults are given in the table below. The default thresholds are the ideal taps with no offset.

| parameter | default | unit | meaning |
|---|---|---|---|
| TAP_1 to TAP_7 | k / 8 | fraction of VRH - VRL | ladder tap k above VRL |
| OFFSET_1 to OFFSET_7 | 0 | V | input-referred offset of slice k |
| T_FIRE | 0.87 | ns | CLK rising to the latch firing edge |
| T_DECIDE_P | 0.83 | ns | firing edge to Q with 1 mV at the input, taps 1 to 3 |
| T_DECIDE_N | 0.53 | ns | firing edge to Q with 1 mV at the input, taps 4 to 7 |
| TAU_REGEN | 0.06 | ns | latch regeneration time constant |
| T_RESET | 1.06 | ns | CLK falling to Q at its reset level |
| SUPPLY_MIN | 1.7 | V | lowest supply at which the slices decide |

The timing defaults are typical-corner figures of the transistor benches, as listed below. They set when D[2:0] and the slice outputs move, and none of them moves a threshold.

| parameter | source | netlist |
|---|---|---|
| T_FIRE | clkgen bench, t_fire_ns at tt (0.87 ns) | extracted |
| T_DECIDE_P | decision bench, decision_p_1mv_ns at tt (0.825 ns) | schematic |
| T_DECIDE_N | decision bench, decision_n_1mv_ns at tt (0.526 ns) | schematic |
| TAU_REGEN | decision bench at tt, (t at 0.1 mV - t at 1 mV) / ln 10: 0.077 ns for the P slice, 0.034 ns for the N slice | schematic |
| T_RESET | ramp bench at tt, hold margin 0.97 ns plus the 0.094 ns hold of the input flip-flop, the time from CLK falling to the first slice output leaving its decision, in the CI run before the encoder was routed (the datasheet's CI run reads t_reset_ns = 1.02 ns there) | extracted |
| SUPPLY_MIN | lowest supply of the specification | |

One regeneration constant serves both slice types, and 0.06 ns lies between the two measured values. The decision bench figures above come from `signoff sim signoff/atrex.toml decision --corner tt`. The clkgen figure is that of the datasheet's CI run, and the ramp figure that of the CI run before it.

## 4 Model bench

The model bench (`scripts/model_bench.py model`, bench model in signoff/atrex.toml) loads the model from transistor runs at one corner and compares it with the core at that corner. It runs three ngspice decks and one Icarus testbench, each in the bench's own folder, as follows.

1. The tap deck is benches/array.sp with an operating point in place of the search: the extracted array with the bench drivers for the bias and clocks. Tap fraction k is (V(tapk) - VRL) / (VRH - VRL), from the extraction's nets tap1 to tap7.
2. The array deck is benches/array.sp itself and finds each slice's threshold by bisection (benches/threshold_search.sp). Offset k is threshold k less V(tapk).
3. The core deck is benches/threshold.sp, the whole core (benches/core_rig.sp) with the extracted array and the schematic bias and clock generator, with the same search. Its thresholds are the reference.
4. tb/atrex_model_search.sv runs the model with those taps and offsets, and bisects each threshold over half an LSB either side of its ideal tap in 12 halvings (24 uV), one clocked conversion per step, reading the code after the latency.

The taps and offsets reach the model as parameters on the Icarus command line, which is kept in the run folder as search.cmd.

The decks are built from the project's own decks at run time. The title line and .end are dropped, the includes are expanded, and the subcircuits that signoff supplies in $SIGNOFF_NETLIST are left out. The deck then includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the two kit cells of the rigs (sky130_fd_sc_hd__clkbuf_4 and sky130_fd_sc_hd__dfrtn_1), taken from the kit's cell netlist, since a command bench's netlist holds only the listed blocks. The array and core decks run side by side as two ngspice processes. There is no mismatch in this bench, so the search brackets each tap by +-8 mV in 4 halvings (1 mV) and skips the repeat of the threshold bench. The search's wide retry over +-128 mV still catches a result at the bracket's edge. benches/threshold.sp and benches/array.sp keep the default of +-16 mV in 5 halvings and the repeat.

The bench prints threshold_delta_mv, the largest |model threshold - core threshold| over the seven taps, and for each tap k tap_tk_v, offset_tk_mv, model_tk_v and core_tk_v. The specification's model_agreement row holds threshold_delta_mv at 10 mV at every corner. The search steps of both decks are 1 mV, so the figure moves in steps of 1 mV.

The figures at the four corners are given in the table below (`make model-corners`, which runs `signoff sim signoff/atrex.toml model` at the four corners into build/signoff/model_corners). The taps and offsets come from the extracted array, the core thresholds from the extracted array with the schematic bias and clock generator, and the model thresholds from the model.

| figure | tt | ss_cold | sf_cold | ff_hot |
|---|---|---|---|---|
| taps 1 to 7 (V) | 0.6 to 1.2, ideal within 1 uV | same | same | same |
| offsets, taps 1 to 3 (mV) | -0.5 | -0.5 | -0.5 | -0.5 |
| offsets, taps 4 to 7 (mV) | 1.5 | 0.5 | 0.5 | 1.5 |
| core threshold errors, taps 1 to 3 (mV) | -0.5 | 1.5 | -0.5 | -0.5 |
| core threshold errors, taps 4 to 7 (mV) | 0.5 | 0.5 | 0.5 | 1.5 |
| threshold_delta_mv | 1.002 | 2.000 | 0.001 | 0.001 |

The row is met at every corner. The largest difference, 2 mV on the P taps at ss_cold, is the P slices' threshold moving up by 2 mV between the bench drivers and the real bias and clock generator. An earlier run of the same bench, with the searches' clock edge at 1 ns instead of 0.3 ns, read 3 mV at tap 3 there, one search step more.

## 5 Ladder bench

The ladder bench (`scripts/model_bench.py ladder`, bench ladder in signoff/atrex.toml) runs the tap deck alone and loads the taps into the model with zero offsets. The record testbench of the model records (tb/atrex_model_records_tb.sv) then converts a slow ramp of 4000 samples from VRL to VRH (0.2 mV a step), and the bench counts the codes. Transition k lies at VRL plus the width of the codes below it, DNL is each of codes 1 to 6's width in LSB less 1, and INL is each transition's distance from VRL + k LSB, all in the ideal LSB of (VRH - VRL) / 8. The bench prints ladder_dnl_lsb and ladder_inl_lsb, the largest magnitudes, and the taps (tap_tk_v).

The project row ladder_inl holds ladder_inl_lsb at 0.06 LSB (6 mV), the systematic threshold-error budget of the plan's error split, which the ladder shares. On the extracted array (`signoff sim signoff/atrex.toml ladder --corner tt,ss_cold,sf_cold,ff_hot`) the taps are ideal within 1 uV and both figures read 0.0000 LSB at all four corners, against a resolution of 0.001 LSB. The extraction holds no wire resistance, and the eight segments are drawn alike.

The planted fault tests/faults/ladder_segment_length.patch types the length of ladder bar R1 (VRL to TAP1) as 18.37 um in place of 16.37 um in layout/atrex_array.tcl. The ladder bench on a patched copy, after `make layout`, reads tap 1 at 0.60977 V, ladder_inl_lsb = 0.098 and ladder_dnl_lsb = 0.014 at all four corners, so the row fails. The array's own LVS (signoff/atrex_array.toml) flags the same slip as a length mismatch of xladder/xr1.

## 6 Run time

The CPU time of each bench run is given in the table below, measured on this machine with one thread for each ngspice process.

| bench | corner | CPU time |
|---|---|---|
| model | tt | 65 s to 120 s |
| model | tt, ss_cold, sf_cold and ff_hot, run together on five cores (`make model-corners`) | 518 s, about 130 s a corner |
| ladder | tt, ss_cold, sf_cold and ff_hot, run together | 13 s, about 3 s a corner |

The spread at tt comes from separate runs of the same bench on the shared machine.

## 7 Notes

The problems met while writing the benches are listed below, each with its cause and fix.

**7.1 The first search read an unknown code on every conversion.** Icarus 13 returns 1 from $isunknown of a concatenation such as {d2, d1, d0} even when every bit is known, while it reads a single bit correctly. The testbenches now compare the reduction ^{d2, d1, d0} with x.

**7.2 The encoder registers stayed unknown until the first clock edge.** The first testbench declared RST_N with an initial value of 0, which gives no falling edge, so the asynchronous reset never ran. The testbenches now hold RST_N high at time zero and pulse it low between clock edges.
