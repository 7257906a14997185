# Atrex 3-bit 50 MS/s flash ADC datasheet

## 1 Description

Atrex is a 3-bit flash ADC for SKY130 that converts at 50 MS/s from a 1.7 V to 1.9 V supply over -20 C to 85 C. It serves as the coarse quantizer of a two-step readout ADC, so its thresholds must be accurate without trim. A res_high_po ladder between VRL (0.5 V) and VRH (1.3 V) gives seven taps from 0.6 V to 1.2 V in 100 mV steps. Seven comparator slices compare VIN with the taps on the rising edge of CLK. The encoder captures the thermometer code on the falling edge of CLK, converts it to Gray code and then binary, and registers D[2:0] on the next rising edge.

Taps 1 to 3 use pfet_01v8_lvt input pairs at L = 0.35 um and taps 4 to 7 nfet_01v8_lvt pairs, because no single polarity keeps its tail saturated over the tap span at ss_cold and sf_cold. Each N preamp drives a pfet StrongARM latch on CKB, which its output common mode of 0.72 V to 1.18 V turns well on. Each P preamp drives an nfet StrongARM latch on CK. The P output sits at 0.63 V to 0.70 V to keep the tap 1 pair saturated at fs_hot, which leaves that latch little overdrive, so the P slice decides later than the N slice. A pfet latch on CKB for the P slice was tried and not kept (section 8). A power-down input, PD, turns the converter off between bursts (section 12). The ladder and the seven slices form the comparator array, which is drawn in Magic from the kit's device generators. The encoder is placed and routed by the kit's stock OpenROAD flow, and a real-number SystemVerilog model (rtl/atrex_model.sv) serves the chip's simulations.

Each figure in this datasheet names the netlist it comes from. "Extracted" means the comparator array's Magic extraction (wiring capacitance, no wire resistance) with the bias and clock generator as hand-written schematic and the encoder as its routed netlist of kit cells with its clock tree. The headroom, decision, aperture, threshold, ramp, power and clkgen benches of signoff/atrex.toml simulate that netlist. "Schematic" means the hand-written netlists alone, which the noise bench (the two slices with the bias and ladder) and the startup bench (the bias with its tail loads) simulate. "Model" means the real-number model, loaded with thresholds and sampling delays from transistor runs. Unless a section names another run, the figures come from one run of .ci/run on a clean clone of commit 19163f7, which runs `signoff run signoff/atrex.toml` and `signoff run signoff/atrex_array.toml` (the CI run). The run before it, on commit 9011671, gave the same value for every row except the noise bench's, which printed no figure at tt there (doc/bench_notes.md 2.15). The plots of ramp_slow_tt.png, threshold_error.png and timing_tt.png were made by `make plots` from the earlier CI run on commit bd6b376, before the P latch's resets and power-down, and were not made again.

## 2 Pins

The pins of the subcircuit atrex are listed below.

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.7 V to 1.9 V | analog and logic supply |
| VSS | ground | 0 V | ground and substrate |
| VIN | input | 0.5 V to 1.3 V | signal, from a 200 ohm source |
| VRH | reference | 1.3 V | top of the ladder, sources 100 uA |
| VRL | reference | 0.5 V | bottom of the ladder, sinks 100 uA |
| CLK | input | CMOS, 50 % duty | the rising edge samples VIN (section 11) |
| RST_N | input | CMOS, active low | asynchronous reset of the encoder registers, released away from a clock edge |
| PD | input | CMOS, active high | power-down (section 12) |
| D2, D1, D0 | output | CMOS | binary code, valid one clock cycle after its sample |

T[k] is 1 when VIN is above tap k. The code is 0 below tap 1 and 7 above tap 7.

## 3 Operating corners

The corners of the sign-off runs are given in the table below. Every row runs at all five, except where the specification sets a row at one condition (sections 4 and 9).

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| sf_cold | sf | 1.7 V | -20 C | low |
| ff_hot | ff | 1.9 V | 85 C | low |
| fs_hot | fs | 1.7 V | 85 C | low |

The fs models combine a fast pfet with a slow nfet, so fs_hot gives the P input pair the least drain headroom at tap 1.

## 4 Performance

The specification's rows and the project's own rows are given in the table below, each with its limit, its worst figure over the corners it runs at, and the netlist. The threshold error is the larger of |mean - 3 sigma| and |mean + 3 sigma| over 20 fixed-seed mismatch samples. Three project rows are unmet, and they are marked so in the table. The power-down rows are the project's own, and section 12 describes the mode.

| row | limit | worst | at | netlist | bench |
|---|---|---|---|---|---|
| codes on a slow ramp | 8 | 8 | tt | extracted | ramp_slow |
| DNL of codes 1 to 6, slow ramp | at most 0.3 LSB | 0.043 LSB | tt | extracted | ramp_slow |
| code error, 50 MS/s ramp | at most 1 LSB | 0 LSB | all five | extracted | ramp |
| missing codes, 50 MS/s ramp | 0 | 0 | all five | extracted | ramp |
| threshold error, 20 samples, worst tap | within 35 mV | 19.7 mV (tap 7) | ss_cold, sf_cold | extracted | threshold |
| input-referred noise, estimate | at most 1 mV rms | 0.68 mV (P slice) | fs_hot | schematic | noise |
| total power at 50 MS/s | at most 1.2 mW | 0.59 mW | tt | extracted | power |
| tail VDS - VDSAT | at least 0 | 181 mV | ss_cold | extracted | headroom |
| bias settling after a supply ramp or a PD release | at most 5 us | 0.24 us (PD release) | fs_hot | schematic | startup |
| bias reaches its conducting state on both supply ramps and after a PD release | flag 1 | 1 | all five | schematic | startup |
| model thresholds against transistors | within 10 mV | 1.0 mV | tt | model and extracted | model |
| encoder outputs against expected codes | 0 | 0 | | RTL | encoder_bench |
| unknown output bits after reset | 0 | 0 | | RTL | encoder_bench |
| encoder setup slack, slow and fast, 5 % derate | at least 0 | 4.97 ns | slow | routed | encoder_flow |
| encoder hold slack, slow and fast, 5 % derate | at least 0 | 0.21 ns | fast | routed | encoder_flow |
| encoder detailed routing violations | 0 | 0 | | routed | encoder_flow |
| code error at 100 MS/s (stretch) | at most 1 LSB | 0 LSB | all five | extracted | ramp_fast |
| missing codes at 100 MS/s (stretch) | 0 | 0 | all five | extracted | ramp_fast |
| hold margin of the encoder input register | at least 0.15 ns | 0.62 ns | ff_hot | extracted | ramp |
| repeated last search steps of taps 1 and 7 that change | 0 | 0 | all samples | extracted | threshold |
| CLK to the first latch clock edge | at least 0.5 ns | 0.78 ns | ff_hot | extracted | clkgen |
| CKB less CK at the firing edge | within 50 ps | -17 ps | sf_cold | extracted | clkgen |
| every clock edge found in its own half cycle | flag 1 | 1 | all five | extracted | clkgen |
| latch clock edge to Q, 1 mV input | at most 2 ns | 2.36 ns (P slice), unmet | ss_cold | extracted | decision |
| tap 1 pair VSD - VDSAT | at least 0 | 38 mV | fs_hot | extracted | headroom |
| tap 7 pair VDS - VDSAT | at least 0 | 93 mV | sf_cold | extracted | headroom |
| P preamp gain, VIN at tap 1 | at least 2.5 | 1.25, unmet and out of reach | fs_hot | schematic | noise |
| N preamp gain, VIN at tap 7 | at least 2.5 | 2.84 | sf_cold | schematic | noise |
| P time constant at tap 1 less N time constant at tap 7 | at most 0.3 ns | 0.13 ns | fs_hot | schematic | noise |
| VIN load, every latch in reset | at most 0.5 pF | 0.233 pF | fs_hot | extracted | headroom |
| P sampling delay less N sampling delay | within 0.2 ns | 0.68 ns, unmet | ss_cold | extracted | aperture |
| every aperture search inside its bracket on a decided latch | flag 1 | 1 | all five | extracted | aperture |
| ladder INL from the model with the extracted taps | at most 0.06 LSB | 0.000 LSB | all five | model and extracted | ladder |
| array's largest nominal threshold error | at most 6 mV | 1.5 mV | tt, ff_hot, fs_hot | extracted | array |
| CK low and CKB high within a period of PD rising, in each phase of CLK | flag 1 | 1 | all five | extracted | pd_clock |
| VDD current in power-down, CLK held low | at most 10 uA | 9.91 uA | fs_hot | extracted | powerdown |
| VDD current in power-down at the typical corner | at most 1 uA | 0.058 uA | tt | extracted | powerdown |
| PD falling to the first of the correct codes | at most 1 us | 0.375 us | all five | extracted | powerdown |
| codes after PD falls that are neither 000 nor within 1 LSB | 0 | 0 | all five | extracted | powerdown |
| output bits at no valid level after PD falls | 0 | 0 | all five | extracted | powerdown |

The figures of each corner are given in the table below.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot | netlist | bench |
|---|---|---|---|---|---|---|---|
| code error, 50 MS/s ramp (LSB) | 0 | 0 | 0 | 0 | 0 | extracted | ramp |
| threshold error, worst tap (mV) | 19.4 | 19.7 | 19.7 | 19.3 | 19.2 | extracted | threshold |
| model threshold less core threshold, largest (mV) | 1.0 | 0.0 | 1.0 | 1.0 | 1.0 | model and extracted | model |
| input-referred noise, estimate (mV rms) | 0.50 | 0.43 | 0.42 | 0.65 | 0.68 | schematic | noise |
| P effective gain, VIN to the latch gate | 1.78 | 1.75 | 1.87 | 1.77 | 1.58 | schematic | noise |
| latch edge to Q, 1 mV, P slice at tap 1 (ns) | 1.65 | 2.36 | 1.45 | 1.22 | 1.45 | extracted | decision |
| latch edge to Q, 1 mV, N slice at tap 7 (ns) | 0.82 | 1.12 | 0.88 | 0.67 | 0.76 | extracted | decision |
| tail VDS - VDSAT, smallest (mV) | 200 | 181 | 197 | 211 | 155 | extracted | headroom |
| VIN load (pF) | 0.224 | 0.223 | 0.228 | 0.230 | 0.233 | extracted | headroom |
| P sampling delay less N sampling delay (ns) | 0.38 | 0.68 | 0.26 | 0.30 | 0.47 | extracted | aperture |
| bias settling, worst of the supply ramps and the PD release (us) | 0.16 | 0.21 | 0.16 | 0.11 | 0.24 | schematic | startup |
| VDD current in power-down (uA) | 0.058 | 0.0023 | 0.0006 | 5.62 | 9.91 | extracted | powerdown |

The tail headroom row is judged at ss_cold and sf_cold, where the specification sets headroom (slow, cold and 1.7 V, with sf holding the kit's slowest pfet). The headroom bench runs at all five corners, and the least margin over them is 155 mV, on an N tail at fs_hot. At tt the slow ramp of 149 conversions shows all 8 codes with a DNL of 0.043 LSB at most. The ramp starts 0.4 of a clock period late, so no sample lands on a tap. The ramp and ramp_fast benches step VIN from 0.5042 V in 12.5 mV and 25 mV a conversion, so every sample lies at least 4 mV from a tap, and their 0 LSB holds for such samples. A sample nearer a tap than that tap's threshold error (sections 5 and 7) can read one code from ideal quantization, within the 1 LSB limit. The converter draws 0.59 mW with a busy input at 50 MS/s, of which the ladder takes 0.08 mW and VDD 0.51 mW. The power row holds at tt only.

Three project rows are unmet, and each is listed in signoff/pending (section 15). The P preamp gain at tap 1 is 1.25 (fs_hot) to 1.48 (sf_cold, ff_hot) against the plan's 2.5. Three recorded attempts at tap 1 reach 2.24 at most (sf_cold), and each leaves the tap 1 pair out of saturation at fs_hot, so the gain is out of reach within the slice's 20 devices and L = 0.35 um (doc/slice_notes.md 3.11 and 3.13, with the earlier attempts at tap 2 in 3.3, 3.9 and 3.10). The threshold and noise rows hold with the present gain. The P slice decides 1 mV in 2.36 ns at ss_cold against the plan's 2 ns, and in 1.22 ns to 1.65 ns at the other corners, and samples VIN 0.26 ns (sf_cold) to 0.68 ns (ss_cold) after the N slice against the plan's 0.2 ns (section 11). Three recorded attempts on the nfet latch with lighter X nodes and three on a pfet latch on CKB found none that meets both rows while the noise row, the threshold rows and, for the pfet latch, its kick on the P outputs hold (doc/slice_notes.md 3.19 to 3.27, section 8). The encoder captures T half a period after CLK rises, so the converter converts at 50 MS/s and 100 MS/s with no code error at every corner on ramps whose samples lie 4 mV or more from every tap, and `make rate` finds it clean up to 150 MS/s at ss_cold and 250 MS/s at the other corners (section 10).

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It is the preamp's .noise, integrated from 1 kHz to 10 GHz and referred to the input by its gain, summed in power with the noise of the latch's input pair integrated on the latch's own nodes ("The StrongARM Latch", B. Razavi, IEEE Solid-State Circuits Magazine, 2015), referred to VIN by the effective gain from VIN to the latch gate during a decision. The noise bench finds that gain at every corner by bisecting the VIN threshold with a 10 mV threshold shift of one latch input device and without it, in both signs, and prints no noise figure if the two signs differ by more than 10 % (doc/slice_notes.md 3.26). The preamp's DC gain with the latch in reset leaves out the latch's kick and its share of the preamp's charge, and the effective gain of the P slice is 1.2 to 1.3 times its DC gain. The noise bench holds the P slice at tap 1 and the N slice at tap 7 on the schematic, and the gains and time constants of both preamps are taken there. The decision bench times the same two slices inside the extracted array.

The slow ramp at tt is plotted below (`make plots` from the CI run, extracted), with the ideal transfer in grey.

![Slow ramp transfer at tt](ramp_slow_tt.png)

## 5 Threshold accuracy

The threshold error of each comparator at each corner, the larger of |mean - 3 sigma| and |mean + 3 sigma| over 20 samples on the extracted core, is given in the table below in mV (CI run). `python3 scripts/threshold_stats.py build/signoff/atrex/spec/threshold` prints the mean and sigma of each tap behind these figures.

| corner | tap 1 | tap 2 | tap 3 | tap 4 | tap 5 | tap 6 | tap 7 |
|---|---|---|---|---|---|---|---|
| tt | 13.9 | 11.8 | 13.4 | 16.3 | 18.0 | 16.8 | 19.4 |
| ss_cold | 13.8 | 12.3 | 13.6 | 16.8 | 17.6 | 16.1 | 19.7 |
| sf_cold | 13.7 | 12.1 | 13.7 | 17.3 | 17.9 | 16.7 | 19.7 |
| ff_hot | 13.9 | 11.8 | 13.9 | 16.0 | 18.1 | 18.2 | 19.3 |
| fs_hot | 13.9 | 11.7 | 13.9 | 15.2 | 18.0 | 17.5 | 19.2 |

The figures of the earlier CI run on commit bd6b376 are plotted below (`make plots`, extracted). The present slice moves no tap by more than 0.5 mV from them.

![Threshold error of each tap](threshold_error.png)

The largest figure is at tap 7, 19.73 mV at both sf_cold and ss_cold, against the 35 mV limit. The longer threshold records are kept in doc/thresholds.md, each with the command and commit that made it. The 200-sample record on the extracted array is run at sf_cold (`make threshold-200`, into build/signoff/threshold_200_sf_cold), and the schematic and extracted thresholds are compared tap by tap at the five corners (`make threshold-compare`), both on commit 9033c9a, with the present slices and before power-down. Over the 200 samples the worst tap is tap 5 at 17.6 mV, and no mean moved by more than 3 mV between the schematic and the extraction (doc/thresholds.md).

Each threshold is found by bisection to 1 mV inside one ngspice run, stepping VIN with alter so that the mismatch sample never changes. Each step is a transient from the operating point, with the sampling edge at 0.3 ns. It stops as soon as T and QB of the slice under search stand at opposite valid levels (10 % and 90 % of VDD), so the search reads only a decided latch, and it runs to 10 ns at most. A slice still undecided at 10 ns ends the run with no figures. The operating point goes straight to gmin stepping and uses the KLU solver (doc/bench_notes.md 2.11). The search brackets the ideal tap by +-16 mV in 5 halvings and searches again over +-128 mV in 8 halvings when a result lands on the bracket's edge, so a large error is never clipped. Both searches end on the same 1 mV grid. 2 of the 700 searches of the CI run needed the wider search, and the latest decision of any step came 4.93 ns after its sampling edge. In all 100 sample runs, no repeated last step of taps 1 and 7 changed its decision (threshold_repeat).

## 6 Linearity and spectrum

The linearity and spectrum records are long runs of the real-number model (rtl/atrex_model.sv) in Icarus, made outside CI and recorded in doc/model_records.md. They were made on an earlier design of the slices and were not rerun for the present one. Their cases are the nominal thresholds of that design at its four corners (tt, ss_cold, sf_cold and ff_hot, from `make model-corners`, extracted array, no mismatch) and the 200 samples of that design's `make threshold-200` run at sf_cold (extracted array). The model of that time sampled every slice on CLK rising, before it took the measured sampling delays of section 11. The model holds each threshold as a parameter, tap plus slice offset. `make model-linearity` converts a 65,536-sample ramp for each case and `make model-spectrum` an 8192-point sine of 24.98 MHz. Every figure in this section comes from the model.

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

The array is 324.7 um by 97.6 um (31,698 um2, signoff figure atrex_array.area_um2). The ladder column stands on the left, with a shorted dummy bar at each end. The seven slice tiles stand in tap order between two dummy tiles, and the bus tracks run on metal 3 below them, with VSS between the clocks and every analog line. Every matched pair in a slice is an interdigitated ABBA row of single fingers with a shorted dummy finger at each end. The P slice tile is 27.8 um by 70.1 um and the N slice tile 40.9 um by 35.9 um. In the P tile the latch resets and the output inverter pfets stand in a row of their own above the cross-coupled pair, so OA, OB, X1 and X2 stay short and three or two track pitches apart (doc/layout_notes.md 2.9). The extraction holds 335 devices, one for each finger.

The array's own configuration, signoff/atrex_array.toml, finds no DRC error in the kit's KLayout deck or in Magic's full rules, and its LVS matches the hand-written spice/atrex_array.spice. Its one row holds the largest nominal threshold error of the seven slices at 6 mV, with bench drivers for the bias and clocks (benches/array.sp). The errors of each corner are given in the table below in mV (CI run, extracted, no mismatch, 1 mV search step).

| corner | taps 1 to 3 | taps 4 to 7 | worst |
|---|---|---|---|
| tt | -0.5 | 1.5 | 1.5 |
| ss_cold | -0.5 | 0.5 | 0.5 |
| sf_cold | -0.5 | 0.5 | 0.5 |
| ff_hot | -0.5 to 0.5 | 1.5 | 1.5 |
| fs_hot | -0.5 to 0.5 | 1.5 | 1.5 |

Its planted fault, tests/faults/array_taps_crossed.patch, crosses taps 3 and 4 between the ladder and the bus tracks, and LVS fails on it. A second layout slip, one ladder segment drawn 2 um too long (tests/faults/ladder_segment_length.patch), is planted in signoff/atrex.toml, where the ladder bench loads the extracted taps into the model and its ladder_inl row fails.

## 8 Blocks

Each block is one hand-written subcircuit in spice/, except the encoder. The blocks are listed below.

| block | devices | function |
|---|---|---|
| atrex_ladder | 8 res_high_po | 1 kohm segments at W = 5.73 um, 100 uA |
| atrex_slice_p | 20 | pfet_01v8_lvt pair 34/0.35 um with its n-well on VDD, nfet_01v8_lvt diode loads 4/2 um, pfet_01v8 tail 128/1 um, nfet StrongARM on CK with a 12/0.35 um input pair, a 6/0.15 um clocked tail and 0.42/0.35 um resets, two inverters |
| atrex_slice_n | 20 | nfet_01v8_lvt pair 8/0.4 um, pfet_01v8_lvt diode loads 4/1.25 um, nfet_01v8 tail 48/1 um, pfet StrongARM on CKB, two inverters |
| atrex_array | level | ladder, seven slices and two dummy ladder bars, the drawn block |
| atrex_bias | 12 and one res_high_po | beta multiplier with a 4:1 nfet pair and half-width tail copies at 10 uA, so the tails mirror 2:1, a start-up branch that draws no current once the loop runs, and PD devices that force VBP to VDD and VBN to VSS and open the start-up's pull-down |
| atrex_clkgen | 18 | one long-channel inverter sets t_ck, a NOR with PD restores the edge, then CK through two inverters and CKB through a transmission gate and one inverter |
| atrex_core | level | array, bias, clock generator and estimated wires between them |
| atrex_encoder | 54 kit cells | rtl/atrex_encoder.sv with its PD synchroniser and wake count, placed and routed by the stock OpenROAD flow on sky130hd, with a three-buffer clock tree |
| atrex | level | core and encoder |

The P loads were widened from 2 um to 4 um so that the tap 1 pair stays saturated at fs_hot (doc/slice_notes.md 3.12). That lowers the P preamp's output common mode to about 0.65 V, which is the gate voltage of the nfet latch pair, so the latch pair was widened to 12/0.35 um and its clocked tail to 6 um for current at that low overdrive (doc/slice_notes.md 3.16), and its four resets were cut to the kit's smallest width (3.21). Even so the P latch decides later than the N latch and samples later. Six attempts on the nfet latch and three on a pfet StrongARM on CKB (3.16 to 3.24) found none that meets the plan's decision time and sampling skew while the noise and threshold rows hold. The pfet latch meets both timing rows with an 8/0.35 um pair, but its clock edges kick the P preamp outputs toward the tap 1 pair's triode edge and below the nfet loads' threshold, from where they return too late for 100 MS/s, and a gate small enough to avoid that misses the latch offset budget (3.27).

The preamp figures of both slice types are given in the table below (noise bench, schematic, P slice at tap 1 and N slice at tap 7, CI run) with the pair margins at taps 1 and 7 (headroom bench, extracted).

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| P preamp gain | 1.43 | 1.35 | 1.48 | 1.48 | 1.25 |
| N preamp gain | 3.25 | 2.89 | 2.84 | 3.55 | 3.60 |
| P output common mode (V) | 0.65 | 0.66 | 0.63 | 0.65 | 0.70 |
| N output common mode (V) | 1.00 | 0.81 | 0.72 | 1.18 | 1.02 |
| P time constant (ns) | 0.52 | 0.58 | 0.48 | 0.46 | 0.42 |
| N time constant (ns) | 0.53 | 0.54 | 0.42 | 0.50 | 0.55 |
| tap 1 pair VSD - VDSAT (mV) | 327 | 468 | 544 | 158 | 38 |
| tap 7 pair VDS - VDSAT (mV) | 374 | 236 | 93 | 496 | 401 |

The bias figures are given in the table below (startup bench, schematic, CI run, conducting-state currents).

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| N tail current (uA) | 19.8 | 14.9 | 20.2 | 27.0 | 26.6 |
| P tail current (uA) | 19.5 | 14.9 | 20.2 | 26.5 | 26.2 |
| bias supply current (uA) | 20.0 | 15.2 | 20.6 | 27.1 | 26.7 |

## 9 Power

The power at tt, 1.8 V and 50 MS/s with a busy input is split by block in the table below. The ladder and the total come from the power bench (extracted). The bias and the preamp tails come from the conducting-state currents of the startup bench times 1.8 V (schematic). The rest of the VDD power is the dynamic power of the latches, the slice inverters, the clock generator and the encoder with its clock tree, which share VDD and are not measured apart (CI run).

| block | power (uW) | source |
|---|---|---|
| ladder, from VRH and VRL | 80.0 | power bench |
| bias | 35.9 | startup bench, 20.0 uA |
| preamp tails, 4 N and 3 P | 247.5 | startup bench, 137.5 uA |
| latches, inverters, clock generator and encoder | 227.0 | power bench less the two rows above |
| total | 590.4 | power bench |

## 10 Timing

The latches fire a designed delay t_ck after CLK rises and reset t_ck after it falls. The encoder captures T[7:1] on the falling edge of CLK through its clock tree, so a capture after the latch reset reads the reset levels 1111000, which decode to code 7 whatever VIN is. The hold margin is the least time from the clock tree's leaf falling at the input register to the first slice output leaving its decision, less the hold of sky130_fd_sc_hd__dfrtn_1 taken from the kit's Liberty (0.094 ns at tt, 0.214 ns at ss, sf and fs, which have no Liberty of their own, and 0.073 ns at ff). The diagram below shows three cycles of the 50 MS/s ramp at tt as VIN crosses tap 4 (`make plots` from the CI run, extracted). T4 is high from the second sample on, the input register takes it on the next CLK falling edge, and D[2:0] moves from 3 to 4 on the CLK rising edge one cycle after the sample. The three D bits do not change at exactly the same instant, which shows as a narrow spike where all three change.

![CLK, slice outputs and code](timing_tt.png)

The timing figures of each corner are given in the table below (CI run, ramp, ramp_fast and clkgen benches, extracted). t_decide is the latest slice output edge after CLK rising and t_reset the earliest after CLK falling, both at the encoder's pins.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| CLK to the first latch clock edge (ns) | 0.89 | 1.03 | 0.85 | 0.78 | 1.10 |
| CKB less CK at the firing edge (ps) | -6 | 1 | -17 | -11 | 9 |
| t_decide (ns) | 2.22 | 2.95 | 2.12 | 1.78 | 2.26 |
| t_reset (ns) | 1.02 | 1.29 | 1.26 | 0.86 | 1.16 |
| hold margin of the input register (ns) | 0.72 | 0.80 | 0.80 | 0.62 | 0.70 |
| hold margin at 100 MS/s (ns) | 0.72 | 0.80 | 0.80 | 0.63 | 0.71 |

t_decide is set by the P slices, whose nfet latches decide late at ss_cold (section 4). The encoder flow takes 2.94 ns after CLK rising as the thermometer inputs' delay, from the ramps before the latch resets of doc/slice_notes.md 3.21 and the clock generator's PD gate. The latest decision at ss_cold is now 2.948 ns (this run), 8 ps later, which the setup slack of 4.97 ns at the slow corner covers (listed as flow_input_delay, section 15). The converter converts at 100 MS/s with no code error and no missing code at all five corners on ramps whose samples lie 4 mV or more from every tap (ramp_fast, stretch).

The highest clock rate at which the 64-conversion ramp gives no code error and no missing code is found by `make rate`, which runs the ramp bench at 50, 100, 150, 200 and 250 MS/s at the five corners (`make rate JOBS=8` on commit 71b4495, extracted array, schematic bias and clock generator, routed encoder, build/rate_table.md). Each cell of the table below gives the hold margin of the input register and the latest decision after CLK rising in ns, and names any code error. No run had a missing code.

| corner | 50 MS/s | 100 MS/s | 150 MS/s | 200 MS/s | 250 MS/s | highest clean rate (MS/s) |
|---|---|---|---|---|---|---|
| tt | 0.72 / 2.22 | 0.73 / 2.23 | 0.72 / 2.17 | 0.72 / 2.13 | -0.22 / 1.95 | 250 |
| ss_cold | 0.80 / 2.95 | 0.80 / 2.93 | 0.81 / 2.88 | -0.39 / 2.48, error 1 LSB | -0.47 / 1.99, error 1 LSB | 150 |
| sf_cold | 0.80 / 2.12 | 0.81 / 2.08 | 0.82 / 2.06 | 0.81 / 2.02 | 0.82 / 2.00 | 250 |
| ff_hot | 0.62 / 1.78 | 0.62 / 1.76 | 0.61 / 1.74 | 0.61 / 1.72 | 0.62 / 1.70 | 250 |
| fs_hot | 0.70 / 2.25 | 0.72 / 2.21 | 0.70 / 2.16 | 0.70 / 2.13 | -0.34 / 1.97 | 250 |

On ramps whose samples lie 4 mV or more from every tap, the converter converts cleanly up to 250 MS/s at four corners and up to 150 MS/s at ss_cold, where the P slice decides 1 mV in about 2.4 ns after its clock edge (section 4) and a decision at 200 MS/s comes after CLK has fallen. Where the latest decision runs past half a period, its edge is counted after CLK falling, so the hold margin then reads negative and the latest decision leaves it out (doc/bench_notes.md 2.13). Those cells (tt and fs_hot at 250 MS/s, ss_cold at 200 MS/s and 250 MS/s) give no hold margin of the converter, and the highest clean rate rests on the codes alone. At tt and fs_hot the late decisions still reach the input register before its clock falls, so their codes are right. The plan's aim of 200 MS/s is met at every corner but ss_cold.

## 11 Sampling instant

Atrex has no track-and-hold. Each preamp follows VIN with a lag and its latch decides on the preamp output around its firing edge, so each slice decides on VIN as it stood at an instant of its own after CLK rises. The aperture bench (benches/aperture.sp, doc/model_notes.md 4) finds that instant for the tap 1 P slice and the tap 7 N slice on the whole core, with the extracted array, the 200 ohm source and no mismatch. It first finds each slice's static threshold to 62.5 uV. It then drives a ramp of 63 mV/ns, the slope of a full-scale 25 MHz sine at mid-scale, from rest one LSB before that threshold, and bisects the time at which the source crosses the threshold against the clock edge to 2.9 ps, until the decision flips. The sampling delay is that crossing less CLK rising at the core. The slice's offset cancels because the ramp is taken at its own threshold, and the lag of the 200 ohm source into the VIN load is common to both slices. Each slice is searched with a rising and a falling ramp, and delay_p_ns and delay_n_ns are the means of the two directions. The full-scale figures start the ramp from rest at the far reference instead (falling from VRH for the P slice, rising from VRL for the N slice).

The sampling delays of each corner are given in the table below in ns (CI run, aperture bench, extracted). The last row is the error that the skew makes on an input moving at 63 mV/ns, in mV.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| P delay, rising ramp | 0.672 | 1.168 | 0.685 | 0.426 | 0.934 |
| P delay, falling ramp | 0.625 | 0.997 | 0.619 | 0.420 | 0.878 |
| N delay, rising ramp | 0.294 | 0.488 | 0.423 | 0.164 | 0.462 |
| N delay, falling ramp | 0.247 | 0.436 | 0.442 | 0.124 | 0.418 |
| delay_p_ns, mean of the P directions | 0.649 | 1.083 | 0.652 | 0.423 | 0.906 |
| delay_n_ns, mean of the N directions | 0.271 | 0.462 | 0.432 | 0.144 | 0.440 |
| skew_ns, P less N, larger direction | 0.378 | 0.680 | 0.262 | 0.296 | 0.472 |
| delay_p_full_ns, falling from VRH | 0.104 | 0.420 | 0.125 | 0.124 | 0.667 |
| delay_n_full_ns, rising from VRL | -0.280 | -0.247 | -0.100 | -0.117 | 0.204 |
| skew times 63 mV/ns (mV) | 24 | 43 | 17 | 19 | 30 |

The P slice samples later than the N slice at every corner, by 0.26 ns (sf_cold) to 0.68 ns (ss_cold), against the plan's 0.2 ns, so the sampling_skew row is unmet. The nfet latch of the P slice sets it, because its gates sit at the P preamp's low output common mode (section 8). A delay that all seven slices shared would only move the sample in time. The skew instead samples the P taps and the N taps of one conversion at different instants, so an input moving at slope S sees the N taps shifted against the P taps by skew times S. On a full-scale 25 MHz sine that is 43 mV at ss_cold, more than the 35 mV threshold budget, and 17 mV to 30 mV at the other corners. The static threshold rows of sections 4 and 5 are not affected.

VIN must hold its value over the window in which the slices sample it. Over the five corners and both polarities, the instants of a ramp from one LSB away lie from 0.12 ns (N slice, falling, ff_hot) to 1.17 ns (P slice, rising, ss_cold) after CLK rising, a window of 1.04 ns, in which an input moving at 63 mV/ns moves 66 mV. After a full-scale step the N slice samples earlier, from 0.28 ns before CLK rising (tt), so the window over every case runs from 0.28 ns before CLK rising to 1.17 ns after it, 1.45 ns wide, or 91 mV at 63 mV/ns. The instant after a full-scale step is up to 0.74 ns earlier for the N slice and 0.58 ns earlier for the P slice (both at ss_cold) than after a ramp of the same direction from one LSB away, 46 mV and 36 mV at 63 mV/ns. This is listed as the finding sampling_after_overload (section 15).

The model samples VIN at CLK rising plus T_SAMPLE_P for taps 1 to 3 and T_SAMPLE_N for taps 4 to 7, one value of each for each corner. The model bench runs the aperture deck on the core without the full-scale searches and loads its means, which equal delay_p_ns and delay_n_ns above in the CI run (t_sample_p_ns and t_sample_n_ns). It then times the model's crossings on the same ramps against the core's, and they differ by 78.9 ps at most (ss_cold, crossing_delta_ps). The model has one delay for each polarity, so it does not show the earlier instant after a full-scale step.

## 12 Power-down

PD high stops the converter between bursts. The bias is forced into its zero-current state (VBP to VDD, VBN to VSS), so every preamp tail is off. The clock generator holds CK low and CKB high, so every latch sits in reset with no current and T[7:1] rests at its reset levels 1111000. The encoder holds its registers in reset, so D[2:0] reads 000. PD takes effect asynchronously, in any phase of CLK. Its release is synchronised to CLK rising by two flip-flops, and the input register then stays in reset for 16 more CLK cycles. That count covers the bias, which restarts from zero current through its own start-up branch and settles within 0.24 us of a PD release (fs_hot, startup bench, doc/bias_clkgen_notes.md 4.2). Until the tails conduct, every latch decides at its reset level and T reads 1111000, which is code 7 whatever VIN is.

The modes are given in the table below. PD must be driven to a valid CMOS level at all times.

| mode | PD | CLK | D[2:0] | VDD current |
|---|---|---|---|---|
| converting | low | running | code of the sample taken one cycle earlier | 0.51 mW with a busy input at tt (section 9) |
| power-down | high | running or stopped | 000 | at most 9.91 uA with CLK held low (table below) |
| waking | low | running, up to the 19th rising edge after PD falls | 000 | rises to the converting current as the bias restarts |

The wake-up at 50 MS/s is drawn below. The first CLK rising edge after PD falls releases the synchroniser, the 18th releases the input register, which captures the decision of that same edge on the falling edge that follows, and the 19th registers its code on D. The first valid code therefore appears on the 19th rising edge, 18 to 19 periods after PD falls (360 ns to 380 ns at 50 MS/s).

```
CLK   _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_
PD    ‾‾\______________ ... __________________
edge       1   2   3        17  18  19  20
D     000 ............... ....... 000 c18 c19
```

c18 is the code of the sample taken on edge 18. RST_N low also holds the registers in reset, and the wake count starts again from its beginning on every release of PD. RST_N low also clears the count once PD is low, so a PD released while RST_N is low ends in a plain reset release with no count, and RST_N must be released before PD (doc/encoder_notes.md).

The power-down bench (benches/powerdown.sp, scripts/powerdown_codes.py) runs one PD release a corner on the whole converter, with the extracted array, the schematic bias and clock generator and the routed encoder. CLK, RST_N and PD are driven through kit buffers from a bench supply of their own, so only the converter's VDD is counted, and the ladder's current is drawn from VRH and VRL. PD is high from the start and CLK is held low for 300 ns. The supply current is averaged over the 100 ns that end 20 ns before CLK starts, more than 150 ns after RST_N is released, and the script fails the run unless the two halves of that window agree within 5 % plus 0.01 uA. CLK then runs at 50 MS/s, and PD falls once, 5 ns after a CLK rising edge. VIN alternates between 0.55 V and 1.25 V through the 200 ohm source, one level a conversion, stepping 2 ns after CLK falls. Each pair of conversions thus checks both cases at one release. A 0.55 V sample reads code 7 if the input register is released before the bias has started, and a 1.25 V sample reads 000 while the registers are still held. Every code read after PD falls must be 000 or within 1 LSB of its sample, and every output bit must lie below 0.3 VDD or above 0.7 VDD at the instant it is read. The run ends 17 conversions after the wake-up, and the script fails unless at least 8 correct conversions end the run.

The figures of each corner are given in the table below (CI run, powerdown bench, extracted array, schematic bias and clock generator, routed encoder). `signoff sim signoff/atrex.toml powerdown --corner tt,ss_cold,sf_cold,ff_hot,fs_hot` on commit 41c0a92 gave the same figures. The wake time runs from PD falling to the CLK edge that registers the first code from which on every code is within 1 LSB of its sample.

| figure | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| VDD current, PD high and CLK low (uA) | 0.058 | 0.0023 | 0.0006 | 5.62 | 9.91 |
| wake time (us) | 0.375 | 0.375 | 0.375 | 0.375 | 0.375 |
| codes read after PD falls | 35 | 35 | 35 | 35 | 35 |
| wrong codes after PD falls | 0 | 0 | 0 | 0 | 0 |
| output bits at no valid level | 0 | 0 | 0 | 0 | 0 |

The budget is 1 uA at tt and 10 uA at every corner. The current is the leakage of the lvt devices and rises steeply with temperature and with the fast pfet. fs_hot holds the limit by 0.09 uA only. The core alone (array, bias and clock generator) draws 9.90 uA there in the pd_clock bench (doc/bias_clkgen_notes.md 4.2), so almost all of it leaks in the slices, and the encoder adds little. The wake time is the same at every corner, because the count of CLK cycles sets it and the bias has settled before the input register is released, 355 ns after PD falls. The first sample released is at 0.55 V, whose code reads 000 whether or not the register is released, and the 1.25 V sample after it reads 7. The figure therefore lands on the 19th CLK rising edge, 18.75 periods after PD falls, as the logic intends.

The ladder keeps its 100 uA in power-down. Its current is set by the references VRH and VRL, which the chip turns off together with the converter, and a switch in series with the ladder would shift every tap. With the references left on, the ladder takes 80 uW.

The power-down bench took the times given in the table below, in seconds a corner, in the CI run (`python3 scripts/bench_times.py build/signoff/atrex/spec`). The pd_clock bench, which checks the clock generator's hold in each phase of CLK, is listed beside it.

| bench | work of one run | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| powerdown | 300 ns in power-down, then 37 CLK cycles with one PD release | 287 | 299 | 323 | 241 | 226 |
| pd_clock | atrex_core, four PD pulses in the phases of CLK, and a leakage run | 86 | 64 | 84 | 70 | 83 |

## 13 Encoder

The encoder (rtl/atrex_encoder.sv) captures T[7:1] on CLK falling into its input register, forms the Gray code of "A 3-bit flash ADC", section 1.d, with T numbered from 1 (G2 = T4, G1 = T2 and not T6, G0 = (T1 and not T3) or (T5 and not T7)), converts it to binary and registers D[2:0] on CLK rising. RST_N clears both registers asynchronously and the code reads 0 during reset. PD does the same, and its release is held for its synchroniser and a count of 16 CLK cycles (section 12). Each T bit feeds one Gray bit through one register, so a bubble or a metastable comparator moves the code by one LSB at most.

The self-checking testbench tb/atrex_encoder_tb.sv (encoder_bench, Icarus) applies all 128 thermometer inputs, bubbles included, checks a ramp and a near-Nyquist sine through the model against ideal quantization, and asserts RST_N at and between both clock edges while checking every output bit for X or Z (doc/encoder_notes.md). The stock OpenROAD flow (`make flow`, doc/flow_notes.md) places and routes the encoder at the slow and fast Liberty corners with a 5 % derate. It takes the thermometer input delays from a run of the ramp bench at the five corners with the routed encoder (doc/flow_notes.md 3, extracted), at most 2.94 ns after CLK rising (ss_cold) and at least 0.85 ns after CLK falling (ff_hot). The CI run reads the same edges within 1 ps (section 10). With those delays the thermometer paths keep 6.81 ns of setup slack at the slow corner, and the worst setup path is the reset's recovery check. The figures of both benches are given in the table below (CI run).

| figure | value | bench |
|---|---|---|
| thermometer inputs, ramp samples and sine samples checked | 256, 1100 and 1008 | encoder_bench |
| power-down checks, in every phase of CLK and with RST_N | 962 | encoder_bench |
| mismatches | 0 | encoder_bench |
| output bits checked for X or Z, unknown bits | 3354, 0 | encoder_bench |
| setup slack, worst of slow and fast (ns) | 4.97 | encoder_flow |
| hold slack, worst of slow and fast (ns) | 0.21 | encoder_flow |
| recovery and removal slack of the register resets, worst of slow and fast (ns) | 4.97, 4.06 | encoder_flow |
| detailed routing violations | 0 | encoder_flow |

The routed block is 60 um by 60 um and holds 54 cells, among them three clkbuf_2 of the clock tree and the kit's set and clear flip-flop dfbbp_1 for the wake count (`make flow`, doc/flow_notes.md). Its netlist with the tree is the encoder in every whole-circuit bench.

## 14 Verification

The testbenches are plain ngspice decks in benches/, run by `signoff`, and four command benches: model and ladder (scripts/model_bench.py), encoder_bench (scripts/encoder_bench.py) and encoder_flow (flow/run.sh and scripts/flow_figures.py). Each deck feeds VIN through 200 ohm, drives the clocks through kit buffers with finite edges, loads each block with its next stage and takes VDD, VRL and VRH from the corner. The aperture bench measures the sampling instants (section 11). The decision bench times the P slice at tap 1 and the N slice at tap 7 inside the extracted array, and the noise bench holds the same two slices on the schematic.

The time of one run of each bench is given in the table below, in seconds at each corner. It comes from `python3 scripts/bench_times.py build/signoff/atrex/spec` on the CI run (`make bench-times`), with the array bench from the same script on build/signoff/atrex_array/spec. It is the time from each run's first file to its last, and signoff keeps one process per core, so it stands for the CPU time of one run. The model bench is the exception, because it runs two of its three ngspice decks at a time. The threshold figure is the mean of the 20 sample runs at each corner, and the longest took 69 s.

| bench | circuit | work of one run | runs in CI | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ramp_slow | atrex | 150 conversions at 50 MS/s | 1 | 939 | | | | |
| power | atrex | 14 cycles | 1 | 390 | | | | |
| ramp | atrex | 64 conversions at 50 MS/s | 5 | 434 | 472 | 603 | 449 | 436 |
| ramp_fast | atrex | 32 conversions at 100 MS/s | 5 | 188 | 196 | 246 | 167 | 144 |
| powerdown | atrex | 300 ns in power-down, then 37 cycles with one PD release | 5 | 245 | 239 | 302 | 233 | 218 |
| threshold | atrex_core | 7 searches of 5 halvings, 2 wider searches in all, 2 repeated steps, each step until its slice decides | 100 | 47 | 55 | 53 | 32 | 35 |
| aperture | atrex_core | two level searches of 9 halvings, six ramp searches of 10 halvings | 5 | 130 | 137 | 179 | 182 | 132 |
| model | atrex_array, atrex_core, the model | taps, array and core searches of 4 halvings, the aperture deck without its full-scale searches, model search | 5 | 141 | 141 | 176 | 150 | 136 |
| decision | atrex_array, bias, clock buffers, input flip-flops | eight transients of 8 ns | 5 | 55 | 62 | 59 | 56 | 53 |
| pd_clock | atrex_core | four PD pulses in the phases of CLK and a leakage run | 5 | 64 | 54 | 61 | 58 | 52 |
| clkgen | atrex_core | two clock cycles | 5 | 25 | 26 | 25 | 27 | 24 |
| headroom | atrex_core | .dc over 7 taps, .ac at each tap | 5 | 16 | 13 | 22 | 17 | 10 |
| ladder | atrex_array, the model | .op and a 4000-sample model ramp | 5 | 3 | 2 | 3 | 3 | 2 |
| noise | two slices, bias, ladder, latch replicas | .op, .ac and .noise of both slices, effective gain searches of 3 x 12 halvings | 5 | 10 | 8 | 12 | 9 | 12 |
| startup | atrex_bias and tails | two 120 us ramps and a PD release | 5 | 1 | 1 | 1 | 1 | 1 |
| encoder_flow | routed encoder | flow results read after `make flow` | 1 | 6 | | | | |
| encoder_bench | encoder and model in Icarus | 128 inputs, ramp, sine, reset and power-down | 1 | 1 | | | | |
| array | atrex_array with bench drivers | 7 searches of 5 halvings and 2 repeated steps | 5 | 58 | 70 | 67 | 58 | 48 |

The planted faults are listed below. Each is a patch that signoff applies to a copy of the project, and each was caught in the CI run.

| fault | slip | caught by |
|---|---|---|
| tests/faults/startup_gate_on_vbp.patch | start-up enable gate on VBP in place of VBN | bias_startup row (startup bench) |
| tests/faults/ladder_segment_length.patch | one ladder segment drawn 2 um too long | ladder_inl row (ladder bench, model) |
| tests/faults/encoder_gray_slip.patch | T6 in place of T7 in one Gray equation | encoder_function row (encoder_bench) |
| tests/faults/array_taps_crossed.patch | taps 3 and 4 crossed in the layout | LVS of signoff/atrex_array.toml |
| tests/faults/startup_switch_polarity.patch | the start-up's series switch gated by PD in place of its inverse, so the bias never starts | bias_startup row (startup bench) |

The converter has no feedback amplifier, so no stability row applies. Its one self-biased block, atrex_bias, has its start-up shown by the startup bench, which starts every node at 0 V and fails unless both supply ramps end at the conducting-state current, and which also releases PD from the zero-current state and fails unless the bias starts again through its own start-up branch. The corner crossings that CI does not run are recorded in doc/crossings.md (`make crossings`, and the ramp and startup benches again with the routed encoder).

The whole of .ci/run took 30.5 minutes on the clean clone of commit 19163f7 on the 8 cores of this machine, with 213 CPU minutes (user time), and ended SIGNOFF OPEN for atrex, with only the three pending rows open, and SIGNOFF PASS for atrex_array. The bench runs above add up to 212 minutes for atrex and 5.0 minutes for atrex_array, and the 100 threshold runs took 74 of them. The run before it, on commit 9011671, took 39.6 minutes with 275 CPU minutes while other simulations shared the machine. That is over the plan's 30 minutes, and it is listed as ci_time. The earlier CI run of commit bd6b376 took 9.75 minutes with 64.5 CPU minutes on a faster machine, where the same threshold bench took 16 s to 21 s a run against 32 s to 55 s here. The power-down logic also grew the routed encoder from 31 to 54 cells, which lengthens every whole-converter bench: ramp_fast at tt took 130 s of CPU with the earlier encoder (commit ef4dfe6) and 206 s with the present one (commit 9011671) on this machine under the same load. The whole-converter benches take 98 of the 212 minutes.

## 15 Open items

Every row, cell and fault of the specification is built, and the specification's own rows are met. Three project rows, budgets of the plan, are unmet, and so is the plan's CI time. They are listed in signoff/pending, which CI prints, and given in the table below.

| row | figure | limit | status |
|---|---|---|---|
| preamp_gain_p | 1.25 (fs_hot) to 1.48, noise bench, schematic | at least 2.5 | out of reach, three recorded attempts at tap 1 (doc/slice_notes.md 3.13) |
| decision_time | 2.36 ns at ss_cold (P slice), decision bench, extracted | at most 2 ns | open, nine recorded attempts on two P latches (doc/slice_notes.md 3.16 to 3.24, 3.27) |
| sampling_skew | 0.26 ns (sf_cold) to 0.68 ns (ss_cold), aperture bench, extracted | within 0.2 ns | open, set by the P latch's speed (section 11), the same attempts |
| ci_time | 30.5 minutes on this machine (clean clone of commit 19163f7) | 30 minutes | open, the power-down logic lengthened the whole-converter benches and this machine ran the threshold bench about twice as slow as the earlier CI run's |

signoff/pending also lists three findings without a row. A slice samples up to 0.74 ns earlier (N slice) and 0.58 ns earlier (P slice) after a full-scale step than after an input from one LSB away (section 11), and the model does not show it (sampling_after_overload). The latest decision of the ramps, 2.948 ns at ss_cold, lies 8 ps past the encoder flow's thermometer input delay (flow_input_delay, section 10). The kit and tool notes' recipe for a known offset at one device replaces the kit's own corner shift of the threshold, so benches/effective_gain.sp adds its shift to the kit's value instead (kit_note_delvto).

The bias and the clock generator are not drawn yet, so they and their power-down devices are simulated as schematics in every bench.
