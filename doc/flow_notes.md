# Encoder flow notes

## 1 Design

The encoder (rtl/atrex_encoder.sv) is synthesised, placed and routed by the kit's stock OpenROAD flow on sky130hd, from the RTL to a routed GDS. `make flow` runs flow/run.sh, which calls the flow's make in $FLOW_HOME with flow/config.mk as its design configuration and build/flow as its work folder, so nothing is written into $FLOW_HOME. The flow tracks only its own stages, so the Makefile empties build/flow and runs it again whenever the RTL or a file in flow/ changes. `make encoder` reads the routed netlist (6_final.v, which holds no fill or tap cells) through Yosys into JSON, and scripts/encoder_spice.py writes it as build/atrex_encoder.spice, a subcircuit of kit cells with the port order that spice/atrex.spice expects. Every whole-circuit bench (ramp_slow, power, ramp, ramp_fast) therefore simulates the routed netlist with its clock tree.

The flow's own synthesis (Yosys with read_slang) now makes the netlist that is placed, so the separate Yosys script was removed, and the gate count is read from the flow's report build/flow/reports/sky130hd/atrex_encoder/base/synth_stat.txt (16 cells, 302.8 um2). The files of the flow are listed in the table below.

| file | content |
|---|---|
| flow/config.mk | design, corners, floorplan, buffers and repair hooks |
| flow/constraint.sdc | clock, derate, drivers and loads of the testbenches, port delays |
| flow/post_cts.tcl | the SDC read again once the tree is built, then timing repair and detailed placement |
| flow/final_checks.tcl | slack at each corner, the thermometer paths and the clock latency, written to 6_encoder_timing.rpt |
| flow/run.sh | the flow's make with this configuration |
| scripts/flow_figures.py | figures of the encoder_flow bench, read from the flow's reports |

The command bench encoder_flow in signoff/atrex.toml runs flow/run.sh, whose make finds its results current after `make all`, and prints setup_slack_ns and hold_slack_ns (worst of the slow and fast corners, routed, after extraction in the final stage) and route_violations (the detailed router's violation count). The flow's log goes to flow.log in the bench's folder, because signoff reads every "name = value" line and every error line of the command's output. The bench fails if the flow fails or a figure is missing, and it runs at one corner only, since the flow times its own Liberty corners.

## 2 Settings

The settings that differ from the platform's defaults are given in the table below.

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | repair and reports cover both Liberty corners, where the flow's default times one |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60.lib | bounds 1.7 V and -20 C, and its flip-flop hold (0.214 ns) exceeds that of ss at 100 C (0.154 ns) |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | bounds 1.9 V and -20 C, and its flip-flop hold (0.073 ns) exceeds that of ff at 100 C (0.058 ns) |
| clock | 20 ns on clk | 50 MS/s |
| set_timing_derate | 0.95 early, 1.05 late, cells and nets | the specification's 5 % derate |
| HOLD_SLACK_MARGIN | 0.1 ns | leaves room for the change of timing after routing and extraction |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair runs after the SDC sets the clock propagated, so hold is repaired against the tree's own latency |
| ENCODER_SDC | flow/constraint.sdc | the flow drops SDC_FILE after synthesis, so the hook reads the SDC by this name |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| DIE_AREA, CORE_AREA | 60 um by 60 um, core about 49 um square | the core holds two straps of each upper layer of the platform's power grid |
| PLACE_DENSITY | 0.40 | a loose placement, since the cells and tap cells fill 17 % of the core |
| GPL_TIMING_DRIVEN, GPL_ROUTABILITY_DRIVEN | 0 | saves placement time on a block of this size |
| BUFFER_PORTS_ARGS | -buffer_cell sky130_fd_sc_hd__buf_1 | small port buffers, since every cell is simulated at transistor level (7.2) |
| CTS_BUF_LIST | sky130_fd_sc_hd__clkbuf_2 | small tree buffers, for the same reason |
| POST_FINAL_REPORT_TCL | flow/final_checks.tcl | the report that the bench reads |

The SDC loads clk with the testbenches' clkbuf_4 driver, rst_n and pd with their buf_2 driver, and each output with the input of inv_1 (2.3 fF). The slices' output inverters are not kit cells, so the thermometer inputs get an edge rate (0.2 ns) and no driving cell, whose delay would be added to the measured input delays. The testbenches release RST_N a quarter period after CLK rises, which the SDC gives as a 5 ns input delay, so recovery and removal are timed. PD is taken to come from the sensor chip's logic on CLK rising, and gets the same 5 ns input delay. The synchroniser also takes PD in any other phase, because every register that PD releases directly has its reset value at D then, except the first synchroniser stage. The ramps read D three quarters of a period after the edge that registers it, which gives a 5 ns output delay.

## 3 Input delays

The thermometer input delays are taken from the slice outputs at the encoder's pins in the ramp testbench. scripts/ramp_codes.py prints t_decide_ns (the latest slice output edge within half a period after a CLK rising edge) and t_reset_ns (the earliest slice output edge within half a period after a CLK falling edge). The values in the table below come from `signoff sim signoff/atrex.toml ramp --corner tt,ss_cold,sf_cold,ff_hot,fs_hot --out build/signoff/ramp5b` on commit c29a0ac, with the extracted array, the bias and clock generator as schematic, and this flow's routed encoder. The P latch decides later than in the first cut, because the P preamp's output common mode was lowered for the tap 1 pair at fs_hot (doc/slice_notes.md 3.12 and 3.16), so t_decide rose from 2.467 ns to 2.939 ns at ss_cold.

| corner | t_decide_ns | t_reset_ns |
|---|---|---|
| tt | 2.255 | 1.020 |
| ss_cold | 2.939 | 1.315 |
| sf_cold | 2.133 | 1.257 |
| ff_hot | 1.820 | 0.855 |
| fs_hot | 2.256 | 1.174 |

The SDC sets a maximum input delay of 2.94 ns from CLK rising and a minimum input delay of 0.85 ns from CLK falling (-clock_fall). The input register captures on CLK falling, so setup is checked over the half period from the rising edge that fires the latches, and hold against the falling edge that resets them. A minimum delay from the rising edge would have made the hold check half a cycle too easy. The report_checks paths in 6_encoder_timing.rpt confirm it. At both corners the setup path from therm[2] starts at "clock clk (rise edge)" at 0 ns with 2.940 ns of input delay and ends at "clock clk (fall edge)" at 10 ns, and the hold path from therm[5] starts at the fall edge at 10 ns with 0.850 ns of input delay and is checked against the same fall edge at the register's CLK_N pin.

## 4 Results

The figures in the table below come from the last `make flow` of this tree (build/flow/reports/sky130hd/atrex_encoder/base/6_encoder_timing.rpt, routed and extracted by the flow's final stage) and were printed by `signoff sim signoff/atrex.toml encoder_flow --corner tt --out build/signoff/encoder_flow`.

| figure | slow | fast | bench figure | limit |
|---|---|---|---|---|
| setup slack (ns) | 4.919 | 5.022 | 4.919 | at least 0 |
| hold slack (ns) | 0.330 | 0.421 | 0.330 | at least 0 |
| detailed routing violations | | | 0 | at most 0 |

The worst setup path is the reset's recovery check at therm_q[6] at the slow corner, and the thermometer paths keep 6.81 ns of setup slack there with the 2.94 ns input delay, and the worst hold path runs from therm[5] to its input register at the slow corner, where the tree's latency is largest. The timing repair after the tree found no violation, so the flow added no hold buffer. The detailed router found no violation from its first iteration on.

The routed netlist holds 31 cells: seven dfrtn_1 (input register), three dfrtp_1 (output register), six gates, eleven buf_1 port buffers and three clkbuf_2 in the clock tree (a root and two leaves) and one clkinv_1 that the tree builder adds as a dummy load, whose output is open. The netlist writer gives an open output of a kit cell a node of its own and still fails on an open input. The tree's latency at the input register's clock pins, with the 5 % derate, is given in the table below (6_encoder_timing.rpt, fall to fall, early and late).

| corner | latency (ns) | skew (ns) |
|---|---|---|
| slow | 0.467 to 0.519 | 0.052 |
| fast | 0.164 to 0.182 | 0.019 |

### 4.1 Power-down and reset release

The power-down logic (doc/encoder_notes.md section 2) adds a synchroniser, a 4-bit counter and the asleep flop. Every RESET_B and SET_B pin of the registers (18 pins) is timed for recovery and removal, which OpenSTA checks by default (sta_recovery_removal_checks_enabled is 1 in this build). flow/final_checks.tcl writes the worst recovery and removal slack of each corner from find_timing_paths to those pins, and the worst paths of both kinds into the report. The figures in the table below were printed by `signoff sim signoff/atrex.toml encoder_flow --corner tt --out build/signoff/encoder_flow` after `make flow encoder` on commit a3af53b, from the routed and extracted netlist.

| figure | slow | fast | bench figure | limit |
|---|---|---|---|---|
| setup slack (ns) | 4.968 | 5.039 | 4.968 | at least 0 |
| hold slack (ns) | 0.278 | 0.207 | 0.207 | at least 0 |
| recovery slack (ns) | 4.968 | 5.039 | 4.968 | printed |
| removal slack (ns) | 4.059 | 4.753 | 4.059 | printed |
| detailed routing violations | | | 0 | at most 0 |

The worst setup path is again a recovery check, from rst_n through the input register's reset gate to therm_q[1] against CLK falling, and the worst removal path ends at the output register. The release of the input register by asleep starts on CLK rising and is checked against CLK falling, so it has half a period either way. The routed netlist holds 54 cells and 766 devices, against 31 cells and 405 devices before, of which the sync and count flops (six dfrtp_1), the asleep flop (dfbbp_1), three half adders and three mux2 of the counter, a tie cell and a port buffer are new. The clock tree keeps its three clkbuf_2. Its latency over all clock pins at the slow corner, fall to fall, is now 0.493 ns to 0.547 ns, against 0.467 ns to 0.519 ns in the table below before the seven clock pins were added. The report does not separate the input register's pins, so the change in the converter's hold margin at the input register was not measured here, and any rise in that latency comes off it.

## 5 Routed netlist in the converter

The ramp testbenches save the clock tree's leaves at the input register (v(xdut.xencoder.clk_leaf1) and clk_leaf2), and the hold margin now counts from the later of the two leaves falling in each cycle, less the flip-flop hold, instead of from CLK at the pin. The figures in the table below come from the same ramp run as section 3 (extracted array, routed encoder). The tree's latency is t_reset_ns less hold_margin_ns less the flip-flop hold that ramp_codes.py uses (0.094 ns at tt, 0.214 ns at ss and sf, 0.073 ns at ff).

| corner | hold_margin_ns | error_lsb | missing_codes | tree latency in the run (ns) |
|---|---|---|---|---|
| tt | 0.737 | 0 | 0 | 0.189 |
| ss_cold | 0.832 | 0 | 0 | 0.267 |
| sf_cold | 0.823 | 0 | 0 | 0.220 |
| ff_hot | 0.631 | 0 | 0 | 0.151 |

The 100 MS/s ramp at tt reads a hold margin of 0.737 ns with no code error and no missing code (`signoff sim signoff/atrex.toml ramp_fast --corner tt --out build/signoff/ramp_fast_routed`). ramp_slow and power were not run with the routed netlist here. The hold margin at ff_hot is 0.631 ns against the specification's 0.15 ns. With the Yosys netlist and CLK straight to the registers it read 0.804 ns there (`signoff sim signoff/atrex.toml ramp --corner tt,ss_cold,sf_cold,ff_hot --out build/signoff/ramp_corners`), so the tree costs about 0.15 ns and the lighter input load of the port buffers moves the reset edge 21 ps earlier. The subcircuit holds the routed cells but not the routed wires' resistance and capacitance, which the flow extracts into 6_final.spef and the transistor-level runs do not read. The margin is measured at the encoder's pins, so the port buffer's delay before each input register adds to it.

## 6 Run time

On three cores of the shared machine, a full run of the flow took 74 s to 91 s of wall time and 99 s to 122 s of CPU time (user and system) over the runs made here, and a run whose results are current takes about 5 s. Detailed routing, the pin access before global routing and placement take most of it. The encoder_flow bench, which follows `make all`, took 5.4 s to 6.9 s of wall time and 6 s to 7 s of CPU time. In CI the flow runs inside `make all`, before the sign-off starts, so its wall time adds to that of CI.

The routed netlist held 405 devices against 320 for the Yosys netlist before power-down was added, and holds 766 with it (4.1). The four-corner ramp run above took 909 s of CPU time against 728 s with the Yosys netlist, about 25 % more, and each whole-circuit bench is expected to grow by about as much.

## 7 Notes

The problems met while setting up the flow are listed below, each with its cause and fix.

**7.1 The clock tree has two leaves at the input register.** OpenROAD's tree builder always makes at least one level of its H-tree, so the ten registers are split between two leaf buffers whatever the sink clustering size and diameter (20 sinks and 100 um gave the same tree). The netlist writer names each leaf net at the input register CLK_LEAF1, CLK_LEAF2 and on, in the order of the first register that each clocks, the ramp testbenches save both, and the hold margin counts from the later of them.

**7.2 The default buffers made the whole-circuit runs much slower.** With the platform's defaults the flow buffered every port with the delay cell clkdlybuf4s15_1 and built the tree from clkbuf_8. The netlist then held 492 devices, and the four-corner ramp run took 1056 s of CPU time against 728 s with the Yosys netlist. The ports now take buf_1 and the tree clkbuf_2, which meet timing with the slack of section 4 and bring the run to 909 s.

**7.3 The reset edge moved with the encoder's input load.** The input delays were first taken from the ramp run with the Yosys netlist, whose earliest reset edge was 0.877 ns at ff_hot. With the routed netlist each slice output drives a port buffer instead of a flip-flop, and the edge came 10 ps to 21 ps earlier, below the SDC's first minimum of 0.87 ns. The input delays are now taken from the run with the routed netlist, and a further flow run with them left the netlist unchanged.

**7.4 The stock flow did not map the asleep flop.** An asynchronous set and clear written as one asynchronous load reached the flow's dfflibmap as $_ALDFFE_PPP_, which it does not map, and the synthesis check stopped the flow. The RTL places the kit's dfbbp_1 by name when SYNTHESIS is defined (doc/encoder_notes.md 6.3 and 6.4).
