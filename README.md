# Atrex

Atrex is a 3-bit, 50 MS/s flash ADC for the SkyWater SKY130 process. It is the coarse quantizer of a two-step readout ADC in a sensor-interface chip, and runs from 1.7 V to 1.9 V over -20 C to 85 C. Seven comparators compare the input with the taps of a resistor ladder between VRL (0.5 V) and VRH (1.3 V), so one LSB is 100 mV. A clocked encoder turns the thermometer code into Gray code and then binary, and registers it. The main figure of the converter is its worst threshold error without trim, which must stay within 0.35 LSB (35 mV).

The lower three comparators have pfet_01v8_lvt input pairs and the upper four nfet_01v8_lvt pairs, because no single input polarity keeps its tail current source saturated over the whole tap span at the slow, cold, 1.7 V corner. The N slices drive a pfet StrongARM latch on CKB, which their preamps' output common mode of 0.72 V to 1.18 V turns well on. The P slices drive an nfet StrongARM latch on CK. Their preamp output sits at 0.63 V to 0.70 V, low enough to keep the tap 1 pair saturated at fs_hot, which leaves that latch little overdrive, so the P slice decides later than the N slice and sets the converter's speed. A pfet StrongARM on CKB decides faster there, but its clock edges kick the P preamp outputs toward the tap 1 pair's triode edge and away from their rest, and no size of it tried held those kicks, its matching and the two speed rows together (doc/slice_notes.md 3.27).

## 1 Block diagram

```
           VRH                        CLK --> clkgen --> CK (P slices), CKB (N slices)
            |                          |
         ladder -- tap7 --> slice_n 7 -+ T7
            |   -- tap6 --> slice_n 6 -+ T6
            |   -- tap5 --> slice_n 5 -+ T5         +------------------+
            |   -- tap4 --> slice_n 4 -+-- T[7:1] ->| encoder          |--> D[2:0]
            |   -- tap3 --> slice_p 3 -+ T3         | T reg on CLK fall |
            |   -- tap2 --> slice_p 2 -+ T2         | Gray, binary     |
            |   -- tap1 --> slice_p 1 -+ T1         | D reg on CLK rise |
           VRL          VIN (every slice)           +------------------+
         bias --> VBN (N tails), VBP (P tails)            RST_N, CLK, PD
         PD --> bias, clkgen, encoder
```

The pins of the converter (subcircuit atrex in spice/atrex.spice) are listed below.

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.7 V to 1.9 V | analog and logic supply |
| VSS | ground | 0 V | ground and substrate |
| VIN | input | 0.5 V to 1.3 V | signal, from a 200 ohm source |
| VRH, VRL | reference | 1.3 V, 0.5 V | ladder ends, 100 uA |
| CLK | input | CMOS, 50 % duty | the rising edge samples VIN |
| RST_N | input | CMOS, active low | asynchronous reset of the encoder registers |
| PD | input | CMOS, active high | power-down: bias off, latches in reset, D at 000 (doc/datasheet.md section 12) |
| D2, D1, D0 | output | CMOS | binary code, valid one cycle after its sample |

## 2 Results

The figures below come from a run of .ci/run on a clean clone of commit 19163f7 (`signoff run signoff/atrex.toml` and `signoff run signoff/atrex_array.toml`) at the five corners tt, ss_cold, sf_cold, ff_hot and fs_hot. "Extracted" figures simulate the comparator array's Magic extraction with the bias and clock generator as schematic and the encoder as its routed netlist of sky130_fd_sc_hd cells with its clock tree. "Schematic" figures simulate the hand-written netlists alone (the two slices in the noise bench, the bias in the startup bench). The model's own figures are in doc/model_notes.md, with the runs that made them. The table gives the worst value over the corners that each row runs at.

| row | limit | worst | corner | netlist | bench |
|---|---|---|---|---|---|
| codes on a slow ramp | 8 | 8 | tt | extracted | ramp_slow |
| DNL of codes 1 to 6 | at most 0.3 LSB | 0.043 LSB | tt | extracted | ramp_slow |
| code error, 50 MS/s ramp | at most 1 LSB | 0 LSB | all five | extracted | ramp |
| missing codes, 50 MS/s ramp | 0 | 0 | all five | extracted | ramp |
| threshold error, mean plus and minus 3 sigma, 20 samples | within 35 mV | 19.7 mV (tap 7) | ss_cold, sf_cold | extracted | threshold |
| input-referred noise (estimate) | at most 1 mV rms | 0.68 mV | fs_hot | schematic | noise |
| total power at 50 MS/s | at most 1.2 mW | 0.59 mW | tt | extracted | power |
| tail VDS minus VDSAT | at least 0 | 181 mV | ss_cold | extracted | headroom |
| bias settling after a supply ramp or a PD release | at most 5 us | 0.24 us | fs_hot | schematic | startup |
| model thresholds against transistors | within 10 mV | 1.0 mV | tt | model and extracted | model |
| encoder mismatches, unknown bits after reset | 0, 0 | 0, 0 | | RTL | encoder_bench |
| encoder setup and hold slack, 5 % derate | at least 0 | 4.97 ns, 0.21 ns | slow, fast | routed | encoder_flow |
| encoder routing violations | 0 | 0 | | routed | encoder_flow |
| code error at 100 MS/s (stretch) | at most 1 LSB | 0 LSB | all five | extracted | ramp_fast |
| hold margin of the encoder input register | at least 0.15 ns | 0.62 ns | ff_hot | extracted | ramp |
| CLK to the first latch clock edge | at least 0.5 ns | 0.78 ns | ff_hot | extracted | clkgen |
| CKB less CK at the firing edge | within 50 ps | -17 ps | sf_cold | extracted | clkgen |
| tap 1 and tap 7 pair VDS minus VDSAT | at least 0 | 38 mV, 93 mV | fs_hot, sf_cold | extracted | headroom |
| N preamp gain at tap 7 (plan budget) | at least 2.5 | 2.84 | sf_cold | schematic | noise |
| P and N preamp time constant skew | at most 0.3 ns | 0.13 ns | fs_hot | schematic | noise |
| VIN load | at most 0.5 pF | 0.233 pF | fs_hot | extracted | headroom |
| ladder INL from the model with the extracted taps | at most 0.06 LSB | 0.000 LSB | all five | model and extracted | ladder |
| array's largest nominal threshold error | at most 6 mV | 1.5 mV | tt, ff_hot, fs_hot | extracted | array |
| P preamp gain at tap 1 (plan budget) | at least 2.5 | 1.25, unmet, out of reach | fs_hot | schematic | noise |
| latch clock edge to Q, 1 mV input (plan budget) | at most 2 ns | 2.36 ns (P slice), unmet | ss_cold | extracted | decision |
| P less N sampling delay (plan budget) | within 0.2 ns | 0.68 ns, unmet | ss_cold | extracted | aperture |
| VDD current in power-down, CLK low | at most 10 uA (1 uA at tt) | 9.91 uA (0.058 uA at tt) | fs_hot | extracted | powerdown |
| PD falling to the first of the correct codes | at most 1 us | 0.375 us | all five | extracted | powerdown |
| wrong codes and unknown bits after PD falls | 0, 0 | 0, 0 | all five | extracted | powerdown |
| CK low and CKB high after PD rises in each phase of CLK | flag 1 | 1 | all five | extracted | pd_clock |

Three rows of the plan's budgets are unmet and stand in signoff/pending with their best figures. The P preamp gain at tap 1 is 1.25 to 1.48 over the corners, and three recorded attempts show 2.5 out of reach (doc/slice_notes.md 3.13). The P slice decides 1 mV in 2.36 ns at ss_cold, and it samples VIN 0.26 ns to 0.68 ns after the N slice (aperture bench). Nine recorded attempts on the nfet latch and on a pfet latch on CKB found none that meets both budgets with the noise and threshold rows held (doc/slice_notes.md 3.27). The converter still converts at 50 MS/s and 100 MS/s with no code error at five corners on ramps whose samples lie 4 mV or more from every tap, because the encoder captures the slices half a period after CLK rises, and `make rate` finds it clean up to 150 MS/s at ss_cold and 250 MS/s at the other corners. The model follows the skew with one sampling delay for each polarity (doc/datasheet.md section 11). The flags of the clock, power-down, aperture and start-up benches and the threshold bench's repeated steps read as they should at every corner.

The comparator array passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in signoff/atrex_array.toml, and its layout is drawn in doc/atrex_array.png. The noise figure is an estimate from .noise of the preamp and the noise of the latch's input pair integrated on the latch's own nodes and referred to VIN by the latch's measured effective gain, because ngspice has no periodic noise analysis. The whole of .ci/run took 30.5 minutes on this 8-core machine (213 CPU minutes), over the plan's 30 minutes (listed as ci_time). What is not built or not met yet is listed in signoff/pending, which CI prints. The datasheet is doc/datasheet.md.

## 3 Use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Yosys, Icarus Verilog, OpenROAD and the kit's stock OpenROAD flow under FLOW_HOME (default /opt/orfs/flow), Magic, Netgen, KLayout (and its Python module in $PYTHON_EXE) and the sky130A PDK under PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Convert a slow ramp at the typical corner and print its codes:

    make ramp

Draw the comparator array (build/layout/atrex_array.gds and doc/atrex_array.png):

    make layout

Place and route the encoder in build/flow and write its routed netlist as build/atrex_encoder.spice (doc/flow_notes.md):

    make flow encoder

Build everything from source and run every test and sign-off configuration:

    make test

.ci/run installs what the tests need, checks that the tools above are present, and then runs `make test`. `make all` runs the encoder through the stock OpenROAD flow (`make flow`), writes its routed netlist as a SPICE subcircuit of kit cells (`make encoder`) and draws the array. signoff/atrex_array.toml signs off the drawn array alone (DRC, LVS, extraction and its own row), and signoff/atrex.toml the converter with the array extracted and the routed encoder, the model's benches, and the encoder's testbench and flow.

The records outside CI are make targets, each recorded in doc/. JOBS=N limits the cores that their simulations take (signoff's own default otherwise, and two for `make rate`):

| target | record | document |
|---|---|---|
| `make crossings` | shortest benches at the corner crossings | doc/crossings.md |
| `make rate` | 64-conversion ramp at 50 to 250 MS/s at the five corners (RATES and RATE_CORNERS narrow it), with each corner's highest rate with no code error and no missing code, in build/rate_table.md | doc/datasheet.md |
| `make threshold-compare` | threshold bench on the schematic and on the extraction at the five corners | doc/thresholds.md |
| `make threshold-200 WORST_CORNER=CORNER` | 200 mismatch samples at one corner (sf_cold unless given), in build/signoff/threshold_200_CORNER | doc/thresholds.md |
| `make model-corners` | model bench at the five corners | doc/model_notes.md |
| `make model-linearity`, `make model-spectrum` | code density and spectrum of the model, each corner and each of the 200 samples | doc/model_records.md |
| `make attempt-NAME` | a recorded design attempt, sweeps/attempts/NAME.patch on a copy of the tree | doc/slice_notes.md, doc/bias_clkgen_notes.md |
| `make plots`, `make model-plots` | datasheet plots from a sign-off run and from the model records | doc/datasheet.md |
| `make bench-times` | time of each bench run in the last sign-off run of the converter | doc/datasheet.md |

The plot targets need Debian's python3-matplotlib, which CI does not install.

## 4 Files

| folder | contents |
|---|---|
| spice/ | hand-written blocks and the levels above them |
| layout/ | Magic Tcl script that draws the comparator array |
| rtl/ | the encoder and the real-number model in SystemVerilog |
| tb/ | SystemVerilog testbenches of the encoder and the model |
| flow/ | the encoder's configuration of the stock OpenROAD flow and its run script |
| benches/ | ngspice testbenches |
| scripts/ | encoder netlist writer and flow figures, ramp and threshold measurements, the model's benches and records, datasheet and layout plots |
| tests/ | tests of the scripts, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | configuration of the corner crossings run outside CI |
| doc/ | datasheet, design review and design notes |
