# Encoder testbench notes

## 1 Design

The encoder (rtl/atrex_encoder.sv) captures the thermometer code T[7:1] on CLK falling, forms the Gray code G2 = T4, G1 = T2 and not T6, G0 = (T1 and not T3) or (T5 and not T7), converts it to binary and registers the code on CLK rising. RST_N clears both registers asynchronously. A sample taken on one CLK rising edge therefore reaches D[2:0] on the next rising edge, one cycle later. The real-number model (rtl/atrex_model.sv) instantiates the same encoder behind its seven comparator thresholds.

## 2 Testbench

tb/atrex_encoder_tb.sv runs in Icarus at 50 MS/s with three parts side by side on one clock. The expected code is computed inside the testbench from its own copy of the Gray equations and a parity form of the Gray to binary conversion. Before any check, the testbench confirms that its equations give the count of ones for each of the eight true thermometer codes, and it stops with an error if they do not. The parts are listed in the table below.

| part | stimulus | check | checks |
|---|---|---|---|
| encoder alone | all 128 inputs T[7:1], bubbles included, ascending and then descending, each set 2 ns after CLK rising | registered code one cycle later against the expected code | 256 |
| model ramp | VIN from 0.3505 V to 1.4495 V in 1 mV steps, VRL 0.5 V, VRH 1.3 V, default thresholds | code one cycle later against floor((VIN - VRL) / LSB), clipped to 0 to 7 | 1100 |
| model sine | 511 cycles in 1024 samples (24.95 MHz), 0.45 V peak about 0.9 V, 0.1 rad phase | as the ramp, for every sample whose path ran out of reset | 1008 |
| reset | see below | code 0 during reset and on the first rising edge after a release with CLK low | 21 |

VIN moves on CLK falling, half a period away from the sampling edge. Every ramp sample lies 0.5 mV from the nearest threshold and every sine sample at least 0.18 mV, and the testbench stops with an error if any sample comes within 10 uV of a threshold, so no rounding decides a code.

The reset test runs on the encoder alone and on the model while the sine is converted. RST_N is asserted before the first clock edge, exactly at a CLK rising edge, exactly at a CLK falling edge, with CLK high between edges and with CLK low between edges. It is released between edges, with CLK high after some assertions and with CLK low after others. The code is checked 0.1 ns after every assertion and at every CLK falling edge during reset. After a release with CLK low the next rising edge must register code 0, because the input register must still hold its own reset value. The encoder alone is reset with code 7 at its input to make this visible. Every output bit is checked for X or Z at every check point from the first assertion of reset to the end of the run (2392 checks).

## 3 Bench

scripts/encoder_bench.py compiles the testbench with `iverilog -g2012` and runs it with vvp, in $SIGNOFF_DIR or in a temporary folder when that is unset. It exits non-zero when the compile or the simulation fails, when a summary line is missing, garbled or printed twice, or when a part made fewer checks than the least count written in the script. Otherwise it prints the figures in the table below, and up to ten error lines from the testbench.

| figure | meaning | row |
|---|---|---|
| mismatches | codes that differ from the expected code, over all four parts | encoder_function, at most 0 |
| unknown_outputs | output bits that are X or Z at a check point after the first reset | encoder_reset, at most 0 |
| encoder_checks, ramp_checks, sine_checks, reset_checks, known_checks | checks made by each part | none |

The bench is the [[bench]] encoder_bench of signoff/atrex.toml, with no_corners. `signoff sim signoff/atrex.toml encoder_bench --corner tt --out build/signoff/encoder_bench` printed mismatches = 0 and unknown_outputs = 0, with both rows met, in 1.0 s of CPU time.

## 4 Planted fault

tests/faults/encoder_gray_slip.patch writes ~T6 in place of ~T7 in the second term of G0, a slip between neighbouring taps. Every input with T5 and T6 high and T7 low then loses G0 unless T1 is high and T3 low, so code 6 of a true thermometer code reads 7. Its [[fault]] entry expects the encoder_function row to fail. With the patch applied to a copy of the project, the same `signoff sim` command printed mismatches = 236 (the encoder alone, the ramp and the sine all miss) and the row missed, and without it the row was met.

## 5 Notes

**5.1 A reset asserted at a CLK falling edge read as a wrong code.** The model's code check runs at every CLK falling edge, and the first reset test asserted RST_N at that same edge. When the check ran after RST_N fell but before the output register had cleared, it counted the old code as a code during reset. The reset task now notes the time of each assertion before driving RST_N, the edge check skips a reset asserted at its own instant, and the reset task checks the code 0.1 ns later.

**5.2 An input register without reset went unseen.** The first reset test passed with the input register's reset removed, because CLK keeps running during reset and the input register captured known data before the release. The encoder alone is now reset with code 7 at its input and released with CLK low, and the first rising edge after the release must give code 0. With the input register's reset removed the bench now reports three mismatches.
