# Encoder testbench notes

## 1 Design

The encoder (rtl/atrex_encoder.sv) captures the thermometer code T[7:1] on CLK falling, forms the Gray code G2 = T4, G1 = T2 and not T6, G0 = (T1 and not T3) or (T5 and not T7), converts it to binary and registers the code on CLK rising. RST_N clears both registers asynchronously. A sample taken on one CLK rising edge therefore reaches D[2:0] on the next rising edge, one cycle later. The real-number model (rtl/atrex_model.sv) instantiates the same encoder behind its seven comparator thresholds.

## 2 Power-down

PD (active high) clears both registers asynchronously, so D reads 000 while it is high. Its release is synchronised to CLK rising by two flip-flops, and a 4-bit counter then holds the input register in reset for 16 more CLK cycles, which covers the bias start from zero current (0.15 us at fs_hot). The registers of the power-down logic are listed in the table below.

| register | flops | clock | asynchronous control | function |
|---|---|---|---|---|
| sync | 2 | CLK rising | cleared by RST_N low or PD high | synchronises PD's release |
| count | 4 | CLK rising | cleared by RST_N low or PD high | counts while asleep and sync[1] are high |
| asleep | 1 (dfbbp_1) | CLK rising | set by PD high, cleared by RST_N low with PD low | cleared when the count reaches 15, holds the input register in reset |

With PD falling between rising edges P0 and P1, sync[1] rises on P2, the count runs on P3 to P18, asleep falls on P18, the input register captures T on the falling edge after P18, and the first code of a sample reaches D on P19. D reads 000 after every rising edge up to P18. A release exactly on a rising edge counts from the next edge. In the chip that edge can go either way, so the first code may come one cycle later.

The output register is released with PD, not with asleep. It registers the input register's zeros until the count ends, so D stays 000, and its release and that of the input register both lie half a period from their own clock edges. Every register that PD releases directly, except the first synchroniser stage, has its reset value at D at that moment, so none of them can go metastable.

RST_N keeps its function. It clears every register, and it also clears asleep once PD is low, so a release of PD while RST_N is low ends in an ordinary reset release without the count. A controller that releases both must therefore release RST_N first. RST_N asserted and released while PD is high leaves the count to PD.

The asleep flop needs an asynchronous set and clear. read_slang accepts only one asynchronous load per flop, and the stock flow does not map an asynchronous load (5.3), so with SYNTHESIS defined the RTL places the kit's sky130_fd_sc_hd__dfbbp_1 by name, with SET_B from PD and RESET_B from RST_N or PD, so that the two are never low together. Icarus simulates an equal process with the set and clear as edges of their own. The routed netlist grew from 31 to 54 cells (7.2 of doc/flow_notes.md).

## 3 Testbench

tb/atrex_encoder_tb.sv runs in Icarus at 50 MS/s with three parts side by side on one clock. The expected code is computed inside the testbench from its own copy of the Gray equations and a parity form of the Gray to binary conversion. Before any check, the testbench confirms that its equations give the count of ones for each of the eight true thermometer codes, and it stops with an error if they do not. The parts are listed in the table below.

| part | stimulus | check | checks |
|---|---|---|---|
| encoder alone | all 128 inputs T[7:1], bubbles included, ascending and then descending, each set 2 ns after CLK rising | registered code one cycle later against the expected code | 256 |
| model ramp | VIN from 0.3505 V to 1.4495 V in 1 mV steps, VRL 0.5 V, VRH 1.3 V, default thresholds | code one cycle later against floor((VIN - VRL) / LSB), clipped to 0 to 7 | 1100 |
| model sine | 511 cycles in 1024 samples (24.95 MHz), 0.45 V peak about 0.9 V, 0.1 rad phase | as the ramp, for every sample whose path ran out of reset | 1008 |
| reset | see below | code 0 during reset and on the first rising edge after a release with CLK low | 21 |
| power-down | see below | code 000 in power-down and in the wake count, the first code on the edge that the count allows, the model's slices at 1111000 | 962 |

VIN moves on CLK falling, half a period away from the sampling edge. Every ramp sample lies 0.5 mV from the nearest threshold and every sine sample at least 0.18 mV, and the testbench stops with an error if any sample comes within 10 uV of a threshold, so no rounding decides a code.

The reset test runs on the encoder alone and on the model while the sine is converted. RST_N is asserted before the first clock edge, exactly at a CLK rising edge, exactly at a CLK falling edge, with CLK high between edges and with CLK low between edges. It is released between edges, with CLK high after some assertions and with CLK low after others. The code is checked 0.1 ns after every assertion and at every CLK falling edge during reset. After a release with CLK low the next rising edge must register code 0, because the input register must still hold its own reset value. The encoder alone is reset with code 7 at its input to make this visible. Every output bit is checked for X or Z at every check point from the first assertion of reset to the end of the run (3354 checks).

The power-down test on the encoder alone asserts PD in each of six points of CLK (1 ns and 9.5 ns into the high phase, the same in the low phase, and exactly on each edge through a nonblocking assignment) and releases it in each of them, in twelve pairs. T is held at code 7 while PD is high and at a code from 1 to 7 from the release on. The code is checked 0.1 ns after PD rises, after three rising and falling edges with PD high, and 2 ns after every rising and falling edge from the release to the edge after the first code, which must read 000 up to rising edge 18 and the input's code from edge 19. A broken count therefore shows either as an early code or as a late 000. The test also covers a 3 ns PD pulse, PD asserted again ten cycles into the count, PD and RST_N asserted together with RST_N released first, a RST_N pulse under PD, PD released under RST_N, and RST_N asserted in the count. The last two end with a plain reset release, 5 ns after CLK falls, whose second rising edge gives the input's code.

The model is pulsed three times during a fourth stimulus, 160 samples at the middle of codes 1 to 6 in turn, with PD asserted late in the high phase, on a rising edge and early in the low phase, and released on a falling edge, late in the low phase and early in the high phase. Its code must read 000 while PD is high and through the count, and the sample of rising edge 18 must be the first code out. Its slice outputs must read 1111000 at three falling edges with PD high.

## 4 Bench

scripts/encoder_bench.py compiles the testbench with `iverilog -g2012` and runs it with vvp, in $SIGNOFF_DIR or in a temporary folder when that is unset. It exits non-zero when the compile or the simulation fails, when a summary line is missing, garbled or printed twice, or when a part made fewer checks than the least count written in the script. Otherwise it prints the figures in the table below, and up to ten error lines from the testbench.

| figure | meaning | row |
|---|---|---|
| mismatches | codes that differ from the expected code, over all five parts | encoder_function, at most 0 |
| unknown_outputs | output bits that are X or Z at a check point after the first reset | encoder_reset, at most 0 |
| encoder_checks, ramp_checks, sine_checks, reset_checks, pd_checks, known_checks | checks made by each part | none |

The bench is the [[bench]] encoder_bench of signoff/atrex.toml, with no_corners. `signoff sim signoff/atrex.toml encoder_bench --corner tt --out build/signoff/encoder_bench` printed mismatches = 0 and unknown_outputs = 0, with both rows met, in 1.0 s of CPU time.

## 5 Planted fault

tests/faults/encoder_gray_slip.patch writes ~T6 in place of ~T7 in the second term of G0, a slip between neighbouring taps. Every input with T5 and T6 high and T7 low then loses G0 unless T1 is high and T3 low, so code 6 of a true thermometer code reads 7. Its [[fault]] entry expects the encoder_function row to fail. With the patch applied to a copy of the project, the same `signoff sim` command printed mismatches = 236 (the encoder alone, the ramp and the sine all miss) and the row missed, and without it the row was met.

## 6 Notes

**6.1 A reset asserted at a CLK falling edge read as a wrong code.** The model's code check runs at every CLK falling edge, and the first reset test asserted RST_N at that same edge. When the check ran after RST_N fell but before the output register had cleared, it counted the old code as a code during reset. The reset task now notes the time of each assertion before driving RST_N, the edge check skips a reset asserted at its own instant, and the reset task checks the code 0.1 ns later.

**6.2 An input register without reset went unseen.** The first reset test passed with the input register's reset removed, because CLK keeps running during reset and the input register captured known data before the release. The encoder alone is now reset with code 7 at its input and released with CLK low, and the first rising edge after the release must give code 0. With the input register's reset removed the bench now reports three mismatches.

**6.3 read_slang refused the asleep flop.** The first cut wrote asleep as one process with PD and the clear in its sensitivity list, and read_slang stopped with "multiple asynchronous loads unsupported". Written as one asynchronous load (load = PD or not RST_N, loading PD), it was accepted, but Icarus saw no edge of the load when PD fell with RST_N low and kept asleep high, where the cell clears it.

**6.4 The stock flow left an asynchronous load unmapped.** With the single load, Yosys in the flow's synthesis kept asleep as $_ALDFFE_PPP_, which the flow's dfflibmap does not map, and `check -assert` stopped the flow. The RTL now places the kit's dfbbp_1 for synthesis only, with its clear gated by PD, and simulation keeps the two-edge process of the same function.

**6.5 Broken counts.** Scratch copies of the RTL were run through the same testbench in Icarus (`iverilog -g2012 tb/atrex_encoder_tb.sv rtl/atrex_model.sv COPY`), on commit b886c18. The figures are given in the table below, against 0 for the committed RTL.

| change in the copy | mismatches | unknown_outputs |
|---|---|---|
| WAKE_CYCLES 15 | 35 | 0 |
| WAKE_CYCLES 17 | 535 | 0 |
| one synchroniser stage | 35 | 0 |
| input register held by PD alone, no count | 625 | 0 |
| asleep never cleared by RST_N | 8 | 0 |
