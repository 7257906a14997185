# Atrex 3-bit 50 MS/s flash ADC datasheet

## 1 Description

Atrex is a 3-bit flash ADC for SKY130 that converts at 50 MS/s from a 1.7 V to 1.9 V supply over -20 C to 85 C. It serves as the coarse quantizer of a two-step readout ADC, so its thresholds must be accurate without trim. A res_high_po ladder between VRL (0.5 V) and VRH (1.3 V) gives seven taps from 0.6 V to 1.2 V in 100 mV steps. Seven comparator slices compare VIN with the taps on the rising edge of CLK. The encoder captures the thermometer code on the falling edge of CLK, converts it to Gray code and then binary, and registers D[2:0] on the next rising edge.

Taps 1 to 3 use pfet_01v8_lvt input pairs at L = 0.35 um and taps 4 to 7 nfet_01v8_lvt pairs, because no single polarity keeps its tail saturated over the tap span at ss_cold and sf_cold. A diode-loaded preamp moves its output common mode toward the far rail, so each P preamp drives an nfet StrongARM latch on CK and each N preamp a pfet StrongARM latch on CKB. The ladder and the seven slices form the comparator array, which is drawn in Magic from the kit's device generators. The encoder is placed and routed by the kit's stock OpenROAD flow, and a real-number SystemVerilog model (rtl/atrex_model.sv) serves the chip's simulations.

Each figure in this datasheet names the netlist it comes from. "Extracted" means the comparator array's Magic extraction (wiring capacitance, no wire resistance) with the bias and clock generator as hand-written schematic and the encoder as its routed netlist of kit cells with its clock tree, which is what signoff/atrex.toml simulates. "Schematic" means the hand-written netlists alone. "Model" means the real-number model, loaded with thresholds from transistor runs. Unless a section names another run, the figures come from one run of .ci/run on a clean clone of commit ade00ee, which runs `signoff run signoff/atrex.toml` and `signoff run signoff/atrex_array.toml` (the CI run). Later commits changed documents only. A run on commit 6ddbc6e, before the threshold search's first bracket narrowed, gave the same values of every row.

## 2 Pins

The pins of the subcircuit atrex are listed below.

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.7 V to 1.9 V | analog and logic supply |
| VSS | ground | 0 V | ground and substrate |
| VIN | input | 0.5 V to 1.3 V | signal, from a 200 ohm source |
| VRH | reference | 1.3 V | top of the ladder, sources 100 uA |
| VRL | reference | 0.5 V | bottom of the ladder, sinks 100 uA |
| CLK | input | CMOS, 50 % duty | the rising edge samples VIN |
| RST_N | input | CMOS, active low | asynchronous reset of the encoder registers, released away from a clock edge |
| D2, D1, D0 | output | CMOS | binary code, valid one clock cycle after its sample |

T[k] is 1 when VIN is above tap k. The code is 0 below tap 1 and 7 above tap 7.

## 3 Operating corners

The corners of the sign-off runs are given in the table below.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| sf_cold | sf | 1.7 V | -20 C | low |
| ff_hot | ff | 1.9 V | 85 C | low |

## 4 Performance

The specification's rows and the project's own rows are given in the table below, each with its limit, its worst figure over the corners it runs at, and the netlist. The threshold error is the larger of |mean - 3 sigma| and |mean + 3 sigma| over 20 fixed-seed mismatch samples.

| row | limit | worst | at | netlist | bench |
|---|---|---|---|---|---|
| codes on a slow ramp | 8 | 8 | tt | extracted | ramp_slow |
| DNL of codes 1 to 6, slow ramp | at most 0.3 LSB | 0.040 LSB | tt | extracted | ramp_slow |
| code error, 50 MS/s ramp | at most 1 LSB | 0 LSB | all four | extracted | ramp |
| missing codes, 50 MS/s ramp | 0 | 0 | all four | extracted | ramp |
| threshold error, 20 samples, worst tap | within 35 mV | 22.9 mV (tap 5) | ss_cold | extracted | threshold |
| input-referred noise, estimate | at most 1 mV rms | 0.74 mV (P slice) | ff_hot | schematic | noise |
| total power at 50 MS/s | at most 1.2 mW | 0.58 mW | tt | extracted | power |
| tail VDS - VDSAT | at least 0 | 181 mV | ss_cold | extracted | headroom |
| bias settling after a supply ramp | at most 5 us | 0.14 us | ss_cold | extracted | startup |
| model thresholds against transistors | within 10 mV | 2.0 mV | ss_cold | model and extracted | model |
| encoder outputs against expected codes | 0 | 0 | | RTL | encoder_bench |
| unknown output bits after reset | 0 | 0 | | RTL | encoder_bench |
| encoder setup slack, slow and fast, 5 % derate | at least 0 | 4.92 ns | slow | routed | encoder_flow |
| encoder hold slack, slow and fast, 5 % derate | at least 0 | 0.33 ns | slow | routed | encoder_flow |
| encoder detailed routing violations | 0 | 0 | | routed | encoder_flow |
| code error at 100 MS/s (stretch) | at most 1 LSB | 0 LSB | all four | extracted | ramp_fast |
| hold margin of the encoder input register | at least 0.15 ns | 0.63 ns | ff_hot | extracted | ramp |
| CLK to the first latch clock edge | at least 0.5 ns | 0.76 ns | ff_hot | extracted | clkgen |
| CKB less CK at the firing edge | within 50 ps | -23 ps | sf_cold | extracted | clkgen |
| latch clock edge to Q, 1 mV input | at most 2 ns | 1.05 ns (P slice) | ss_cold | schematic | decision |
| tap 1 pair VSD - VDSAT | at least 0 | 47 mV | ff_hot | extracted | headroom |
| tap 7 pair VDS - VDSAT | at least 0 | 93 mV | sf_cold | extracted | headroom |
| P preamp gain | at least 2.5 | 1.81 (missed, out of reach) | ss_cold | schematic | noise |
| N preamp gain | at least 2.5 | 2.90 | ss_cold | schematic | noise |
| ladder INL from the model with the extracted taps | at most 0.06 LSB | 0.000 LSB | all four | model and extracted | ladder |
| array's largest nominal threshold error | at most 6 mV | 1.5 mV | tt, ff_hot | extracted | array |

The figures of each corner are given in the table below.

| figure | tt | ss_cold | sf_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| code error, 50 MS/s ramp (LSB) | 0 | 0 | 0 | 0 | extracted | ramp |
| threshold error, worst tap (mV) | 22.0 | 22.9 | 22.8 | 22.0 | extracted | threshold |
| model threshold less core threshold, largest (mV) | 1.0 | 2.0 | 0.0 | 0.0 | model and extracted | model |
| input-referred noise, estimate (mV rms) | 0.53 | 0.45 | 0.43 | 0.74 | schematic | noise |
| latch edge to Q, 1 mV, P slice (ns) | 0.82 | 1.05 | 0.71 | 0.67 | schematic | decision |
| latch edge to Q, 1 mV, N slice (ns) | 0.53 | 0.68 | 0.55 | 0.45 | schematic | decision |
| tail VDS - VDSAT (mV) | 200 | 181 | 190 | 211 | extracted | headroom |
| bias settling (us) | 0.13 | 0.14 | 0.11 | 0.08 | extracted | startup |

At tt the slow ramp of 149 conversions shows all 8 codes with a DNL of 0.040 LSB at most, and the converter draws 0.58 mW with a busy input at 50 MS/s, of which the ladder takes 0.08 mW and VDD 0.50 mW. The power row holds at tt only. The P preamp gain misses the plan's 2.5 at every corner, and three recorded attempts show it out of reach within the slice's 20 devices and its other budgets (doc/slice_notes.md 3.3, 3.9 to 3.11). The threshold rows hold with the latch offset kept small instead.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It is the preamp's .noise, integrated from 1 kHz to 10 GHz and referred to the input by its gain, summed in power with the noise of the latch's input pair integrated on the latch's own nodes ("The StrongARM Latch", B. Razavi, IEEE Solid-State Circuits Magazine, 2015), also divided by the preamp gain. The noise and decision benches simulate the slice netlists directly, so their figures are schematic.

The slow ramp at tt is plotted below (`make plots` from the CI run, extracted), with the ideal transfer in grey.

![Slow ramp transfer at tt](ramp_slow_tt.png)

## 5 Threshold accuracy

The threshold error of each comparator at each corner, the larger of |mean - 3 sigma| and |mean + 3 sigma| over 20 samples on the extracted core, is given in the table below in mV (CI run).

| corner | tap 1 | tap 2 | tap 3 | tap 4 | tap 5 | tap 6 | tap 7 |
|---|---|---|---|---|---|---|---|
| tt | 16.7 | 17.7 | 12.7 | 17.7 | 22.0 | 17.2 | 16.9 |
| ss_cold | 19.1 | 19.7 | 14.1 | 18.0 | 22.9 | 16.6 | 17.3 |
| sf_cold | 16.8 | 18.4 | 12.7 | 18.5 | 22.8 | 16.7 | 17.1 |
| ff_hot | 17.1 | 17.5 | 13.2 | 18.9 | 22.0 | 17.8 | 15.8 |

The same figures are plotted below (`make plots` from the CI run, extracted).

![Threshold error of each tap](threshold_error.png)

The schematic and extracted thresholds are compared tap by tap in doc/thresholds.md, which also holds the 200-sample record at sf_cold (`make threshold-200`, extracted). Over its 200 samples the worst tap is tap 5 at 17.3 mV, against the 35 mV limit. Both records were made with the searches' clock edge at 1 ns, before it moved to 0.3 ns.

Each threshold is found by bisection to 1 mV inside one ngspice run, stepping VIN with alter so that the mismatch sample never changes. Each step is a 3.3 ns transient from the operating point, with the sampling edge at 0.3 ns. The search brackets the ideal tap by +-16 mV in 5 halvings and searches again over +-128 mV in 8 halvings when a result lands on the bracket's edge, so a large error is never clipped. Both searches end on the same 1 mV grid. 8 of the 560 searches of the CI run needed the wider search, and no repeated last step of taps 1 and 7 changed its decision (threshold_repeat).

## 6 Linearity and spectrum

The linearity and spectrum records are long runs of the real-number model (rtl/atrex_model.sv) in Icarus, made outside CI and recorded in doc/model_records.md. The model holds each threshold as a parameter, tap plus slice offset, and takes them from transistor runs. Each corner's nominal thresholds come from the model bench (`make model-corners`, extracted array, no mismatch), and the mismatch cases are the 200 samples of `make threshold-200` at sf_cold (extracted array). `make model-linearity` converts a 65,536-sample ramp for each case and `make model-spectrum` an 8192-point sine of 24.98 MHz. Every figure in this section comes from the model.

The worst DNL and INL of each case set are given in the table below, in LSB of 100 mV, with no gain or offset taken out.

| case | worst abs(DNL) | worst abs(INL) | SNDR (dB) | ENOB (bits) | SFDR (dBc) |
|---|---|---|---|---|---|
| ideal thresholds | 0.000 | 0.000 | 19.57 | 2.959 | 27.18 |
| tt, nominal | 0.020 | 0.015 | 19.62 | 2.966 | 27.24 |
| ss_cold, nominal | 0.010 | 0.005 | 19.60 | 2.963 | 27.21 |
| sf_cold, nominal | 0.010 | 0.005 | 19.60 | 2.963 | 27.21 |
| ff_hot, nominal | 0.020 | 0.015 | 19.62 | 2.966 | 27.24 |
| sf_cold, 200 samples, worst | 0.310 | 0.215 | 19.09 | 2.879 | 24.81 |
| sf_cold, 200 samples, 95 % | 0.190 | 0.145 | 19.31 (5 %) | 2.916 (5 %) | 26.18 (5 %) |

The nominal corners are linear within the 1 mV resolution of the threshold search. Mismatch sets the linearity that a fine stage must absorb, and one sample of 200 (0.31 LSB at code 4) passes 0.3 LSB. The spread of DNL and INL over the 200 samples is plotted below (`make model-plots`).

![Model DNL and INL](model_linearity.png)

The output spectrum of the ideal thresholds is plotted below. Near half the sample rate every harmonic of the 3-bit quantization folds close to the signal or to DC, so the spectrum has no clean floor.

![Model output spectrum](model_spectrum.png)


## 7 Layout

The comparator array is drawn by layout/atrex_array.tcl, one Magic Tcl script that places the kit's device generators and wires them, and `make layout` writes it to build/layout/atrex_array.gds. The picture below was drawn from that GDS by scripts/plot_layout.py, which `make layout` runs.

![Comparator array layout](atrex_array.png)

The array is 324.7 um by 97.6 um (31,698 um2, signoff figure atrex_array.area_um2). The ladder column stands on the left, with a shorted dummy bar at each end. The seven slice tiles stand in tap order between two dummy tiles, and the bus tracks run on metal 3 below them, with VSS between the clocks and every analog line. Every matched pair in a slice is an interdigitated ABBA row of single fingers with a shorted dummy finger at each end. The P slice tile is 27.8 um by 55.1 um and the N slice tile 40.9 um by 35.9 um. The extraction holds 335 devices, one for each finger.

The array's own configuration, signoff/atrex_array.toml, finds no DRC error in the kit's KLayout deck or in Magic's full rules, and its LVS matches the hand-written spice/atrex_array.spice. Its one row holds the largest nominal threshold error of the seven slices at 6 mV, with bench drivers for the bias and clocks (benches/array.sp). The errors of each corner are given in the table below in mV (CI run, extracted, no mismatch, 1 mV search step).

| corner | taps 1 to 3 | taps 4 to 7 | worst |
|---|---|---|---|
| tt | -0.5 | 1.5 | 1.5 |
| ss_cold | -0.5 | 0.5 | 0.5 |
| sf_cold | -0.5 | 0.5 | 0.5 |
| ff_hot | -0.5 | 1.5 | 1.5 |

Its planted fault, tests/faults/array_taps_crossed.patch, crosses taps 3 and 4 between the ladder and the bus tracks, and LVS fails on it. A second layout slip, one ladder segment drawn 2 um too long (tests/faults/ladder_segment_length.patch), is planted in signoff/atrex.toml, where the ladder bench loads the extracted taps into the model and its ladder_inl row fails.

## 8 Blocks

Each block is one hand-written subcircuit in spice/, except the encoder. The blocks are listed below.

| block | devices | function |
|---|---|---|
| atrex_ladder | 8 res_high_po | 1 kohm segments at W = 5.73 um, 100 uA |
| atrex_slice_p | 20 | pfet_01v8_lvt pair 34/0.35 um with its n-well on VDD, nfet_01v8_lvt diode loads 2/2 um, pfet_01v8 tail 128/1 um, nfet StrongARM on CK with an 8/0.5 um input pair, two inverters |
| atrex_slice_n | 20 | nfet_01v8_lvt pair 8/0.4 um, pfet_01v8_lvt diode loads 4/1.25 um, nfet_01v8 tail 48/1 um, pfet StrongARM on CKB, two inverters |
| atrex_array | level | ladder, seven slices and two dummy ladder bars, the drawn block |
| atrex_bias | 7 and one res_high_po | beta multiplier with a 4:1 nfet pair and half-width tail copies at 10 uA, so the tails mirror 2:1, and a start-up branch that draws no current once the loop runs |
| atrex_clkgen | 16 | one long-channel inverter sets t_ck, then CK through two inverters and CKB through a transmission gate and one inverter |
| atrex_core | level | array, bias, clock generator and estimated wires between them |
| atrex_encoder | 31 kit cells | rtl/atrex_encoder.sv, placed and routed by the stock OpenROAD flow on sky130hd, with a three-buffer clock tree |
| atrex | level | core and encoder |

The preamp figures of both slice types are given in the table below (noise bench, schematic, P slice at tap 2 and N slice at tap 5, CI run) with the pair margins at taps 1 and 7 (headroom bench, extracted).

| figure | tt | ss_cold | sf_cold | ff_hot |
|---|---|---|---|---|
| P preamp gain | 1.90 | 1.81 | 2.00 | 1.90 |
| N preamp gain | 3.24 | 2.90 | 3.04 | 3.54 |
| P output common mode (V) | 0.74 | 0.73 | 0.72 | 0.76 |
| N output common mode (V) | 1.00 | 0.81 | 0.72 | 1.18 |
| P time constant (ns) | 0.49 | 0.54 | 0.46 | 0.42 |
| N time constant (ns) | 0.55 | 0.56 | 0.44 | 0.52 |
| tap 1 pair VSD - VDSAT (mV) | 235 | 387 | 460 | 47 |
| tap 7 pair VDS - VDSAT (mV) | 374 | 236 | 93 | 496 |

The bias figures are given in the table below (startup bench, CI run, conducting-state currents).

| figure | tt | ss_cold | sf_cold | ff_hot |
|---|---|---|---|---|
| N tail current (uA) | 19.8 | 14.9 | 20.1 | 27.0 |
| P tail current (uA) | 19.5 | 14.8 | 20.3 | 26.5 |
| bias supply current (uA) | 20.0 | 15.2 | 20.6 | 27.1 |

## 9 Power

The power at tt, 1.8 V and 50 MS/s with a busy input is split by block in the table below. The ladder and the total come from the power bench, the bias and the preamp tails from the conducting-state currents of the startup bench times 1.8 V, and the rest of the VDD power is the dynamic power of the latches, the slice inverters, the clock generator and the encoder with its clock tree, which share VDD and are not measured apart (CI run, extracted).

| block | power (uW) | source |
|---|---|---|
| ladder, from VRH and VRL | 80 | power bench |
| bias | 36 | startup bench, 20.0 uA |
| preamp tails, 4 N and 3 P | 248 | startup bench, 137.7 uA |
| latches, inverters, clock generator and encoder | 219 | power bench less the two rows above |
| total | 583 | power bench |

## 10 Timing

The latches fire a designed delay t_ck after CLK rises and reset t_ck after it falls. The encoder captures T[7:1] on the falling edge of CLK through its clock tree, so a capture after the latch reset reads the reset levels 1111000, which decode to code 7 whatever VIN is. The hold margin is the least time from the clock tree's later leaf falling at the input register to the first slice output leaving its decision, less the hold of sky130_fd_sc_hd__dfrtn_1 taken from the kit's Liberty (0.094 ns at tt, 0.214 ns at ss and sf, 0.073 ns at ff). The diagram below shows three cycles of the 50 MS/s ramp at tt as VIN crosses tap 4 (`make plots` from the CI run, extracted). T4 is high from the second sample on, the input register takes it on the next CLK falling edge, and D[2:0] moves from 3 to 4 on the CLK rising edge one cycle after the sample. The three D bits do not change at exactly the same instant, which shows as a narrow spike where all three change.

![CLK, slice outputs and code](timing_tt.png)

The timing figures of each corner are given in the table below (CI run, ramp and clkgen benches, extracted). t_decide is the latest slice output edge after CLK rising and t_reset the earliest after CLK falling, both at the encoder's pins.

| figure | tt | ss_cold | sf_cold | ff_hot |
|---|---|---|---|---|
| CLK to the first latch clock edge (ns) | 0.87 | 1.00 | 0.83 | 0.76 |
| CKB less CK at the firing edge (ps) | -10 | -7 | -23 | -12 |
| t_decide (ns) | 2.06 | 2.46 | 1.96 | 1.76 |
| t_reset (ns) | 1.02 | 1.31 | 1.26 | 0.86 |
| hold margin of the input register (ns) | 0.74 | 0.83 | 0.82 | 0.63 |
| hold margin at 100 MS/s (ns) | 0.74 | 0.83 | 0.82 | 0.63 |

The converter converts at 100 MS/s with no code error and no missing code at all four corners (ramp_fast, stretch).

## 11 Encoder

The encoder (rtl/atrex_encoder.sv) captures T[7:1] on CLK falling into its input register, forms the Gray code of "A 3-bit flash ADC", section 1.d, with T numbered from 1 (G2 = T4, G1 = T2 and not T6, G0 = (T1 and not T3) or (T5 and not T7)), converts it to binary and registers D[2:0] on CLK rising. RST_N clears both registers asynchronously and the code reads 0 during reset. Each T bit feeds one Gray bit through one register, so a bubble or a metastable comparator moves the code by one LSB at most.

The self-checking testbench tb/atrex_encoder_tb.sv (encoder_bench, Icarus) applies all 128 thermometer inputs, bubbles included, checks a ramp and a near-Nyquist sine through the model against ideal quantization, and asserts RST_N at and between both clock edges while checking every output bit for X or Z (doc/encoder_notes.md). The stock OpenROAD flow (`make flow`, doc/flow_notes.md) places and routes the encoder at the slow and fast Liberty corners with a 5 % derate. It takes the thermometer input delays from a run of the ramp bench at the four corners with the routed encoder (doc/flow_notes.md, extracted), at most 2.47 ns after CLK rising (ss_cold) and at least 0.85 ns after CLK falling (ff_hot). The CI run reads the same edges within 10 ps (section 10). The figures of both benches are given in the table below (CI run).

| figure | value | bench |
|---|---|---|
| thermometer inputs, ramp samples and sine samples checked | 256, 1100 and 1008 | encoder_bench |
| mismatches | 0 | encoder_bench |
| output bits checked for X or Z, unknown bits | 2392, 0 | encoder_bench |
| setup slack, worst of slow and fast (ns) | 4.92 | encoder_flow |
| hold slack, worst of slow and fast (ns) | 0.33 | encoder_flow |
| detailed routing violations | 0 | encoder_flow |

The routed block is 60 um by 60 um and holds 31 cells, among them three clkbuf_2 of the clock tree (`make flow`, doc/flow_notes.md). Its netlist with the tree is the encoder in every whole-circuit bench.

## 12 Verification

The testbenches are plain ngspice decks in benches/, run by `signoff`, and four command benches: model and ladder (scripts/model_bench.py), encoder_bench (scripts/encoder_bench.py) and encoder_flow (flow/run.sh and scripts/flow_figures.py). Each deck feeds VIN through 200 ohm, drives the clocks through kit buffers with finite edges, loads each block with its next stage and takes VDD, VRL and VRH from the corner. The time of one run of each bench is given in the table below. It is the mean time from each run's first file to its last in the CI run, where signoff keeps one process per core, so it stands for the CPU time of one run, except for the model bench, whose array and core searches run side by side as two ngspice processes.

| bench | circuit | work of one run | runs in CI | time a run |
|---|---|---|---|---|
| ramp_slow | atrex | 150 conversions at 50 MS/s | 1 | 733 s |
| power | atrex | 14 cycles | 1 | 256 s |
| ramp | atrex | 64 conversions at 50 MS/s | 4 | 366 s |
| ramp_fast | atrex | 32 conversions at 100 MS/s | 4 | 167 s |
| threshold | atrex_core | 7 searches of 5 halvings, 8 wider searches in all, 2 repeated steps, 3.3 ns each | 80 | 102 s (151 s at most) |
| model | atrex_array, atrex_core, the model | taps, array and core searches of 4 halvings, model search | 4 | 105 s, two processes |
| decision | seven slices, bias, ladder | eight transients of 8 ns | 4 | 45 s |
| clkgen | atrex_core | two clock cycles | 4 | 49 s |
| headroom | atrex_core | .dc over 7 taps | 4 | 12 s |
| ladder | atrex_array, the model | .op and a 4000-sample model ramp | 4 | 3 s |
| noise | two slices, bias, ladder, latch replicas | two .op, four .ac, four .noise | 4 | 1 s |
| startup | atrex_bias and tails | two 120 us ramps | 4 | 1 s |
| encoder_flow | routed encoder | flow results read after `make flow` | 1 | 8 s |
| encoder_bench | encoder and model in Icarus | 128 inputs, ramp, sine and reset | 1 | 1 s |
| array | atrex_array with bench drivers | 7 searches of 5 halvings and 2 repeated steps | 4 | 126 s |

The planted faults are listed below. Each is a patch that signoff applies to a copy of the project, and each was caught in the CI run.

| fault | slip | caught by |
|---|---|---|
| tests/faults/startup_gate_on_vbp.patch | start-up enable gate on VBP in place of VBN | bias_startup row (startup bench) |
| tests/faults/ladder_segment_length.patch | one ladder segment drawn 2 um too long | ladder_inl row (ladder bench, model) |
| tests/faults/encoder_gray_slip.patch | T6 in place of T7 in one Gray equation | encoder_function row (encoder_bench) |
| tests/faults/array_taps_crossed.patch | taps 3 and 4 crossed in the layout | LVS of signoff/atrex_array.toml |

The converter has no feedback amplifier, so no stability row applies. Its one self-biased block, atrex_bias, has its start-up shown by the startup bench, which starts every node at 0 V and fails unless both supply ramps end at the conducting-state current. The corner crossings that CI does not run are recorded in doc/crossings.md (`make crossings`, and the ramp and startup benches again with the routed encoder).

The whole of .ci/run took 1711 s (28.5 minutes) on the clean clone of commit ade00ee on 8 cores with an empty HOME, of which about 80 s went to the encoder flow inside `make all` before the sign-off started. Its simulation runs used about 211 CPU minutes, 136 of them in the 80 threshold runs. The two sign-off configurations run side by side. signoff starts the benches in the order of their rows, so the power bench, whose row follows the threshold rows, runs last. Two runs of the design before that change, with the first bracket at +-32 mV in 6 halvings, took 1755 s and 1906 s, which shows how much the machine's speed varies from run to run.

## 13 Open items

Every row, cell and fault of the specification is built, and every specification row is met. signoff/pending lists what stays open, and CI prints it. The project row preamp_gain_p misses the plan's gain of 2.5 (1.81 at ss_cold), and three recorded attempts show it out of reach (section 4). The tap 1 pair is 78 mV short of saturation at the fs, 1.7 V, 85 C, res low crossing, which CI does not run, and the same three attempts leave it short. A find in the plan, about where the array's dummies are drawn, is listed with its reason.
