# Bias and clock generator design notes

## 1 Design

atrex_bias is a beta multiplier with a 4:1 nfet pair and a 2.64 kohm res_high_po degeneration resistor. Its two diodes are exact copies of the preamp tails (nfet_01v8 W = 48 um, pfet_01v8 W = 128 um, L = 1 um), so every tail mirrors 1:1. The loop runs in weak to moderate inversion, so the current follows n UT ln 4 / R and spreads less over the corners than a square-law constant-gm bias. Three devices form the start-up branch, which pulls VBP down only while VBN is low.

atrex_clkgen delays CLK through one long-channel inverter, restores the edge, and then splits it into CK (two inverters) and CKB (a transmission gate and one inverter). A minimum-size cross-coupled pair between CK and CKB aligns the firing edges.

The figures in the table below come from the schematic in `signoff run signoff/atrex.toml`. The bias figures come from benches/startup.sp. The clock figures come from benches/clkgen.sp, which measures from CLK at the core's pin with the real slices, ladder and bias as the load, and takes the slowest 10 to 90 % edge of CK and CKB.

| corner | tail current N, P (uA) | bias supply (uA) | settle_us | t_ck of CK rising, falling (ps) | skew of CKB to CK, firing and reset (ps) | slowest edge (ps) |
|---|---|---|---|---|---|---|
| tt | 19.7, 19.5 | 39.9 | 0.10 | 839, 830 | 3, 7 | 113 |
| ss_cold | 14.8, 14.8 | 30.3 | 0.13 | 952, 1063 | 17, 5 | 121 |
| sf_cold | 20.4, 20.1 | 41.3 | 0.10 | 795, 1048 | 3, 5 | 119 |
| ff_hot | 27.1, 26.5 | 54.3 | 0.05 | 745, 692 | -5, 4 | 116 |

## 2 Notes

**2.1 Both tail copies cannot share one branch.** The pfet copy needs 1.03 V of VSG at 20 uA at tt and 1.16 V at sf_cold, and the nfet copy needs 0.61 V. A single branch holding both diodes and a pass device would have left the bias near 22 uA, but it has no headroom at 1.7 V. The bias therefore runs two 20 uA branches, and the start-up branch must draw no static current to stay inside 40 uA. The start-up pfet sees VBP - VBN of at most 0.38 V against a threshold of 1.05 V to 1.31 V once the loop runs, and its branch carries under 2 pA at all four corners.

**2.2 A nodeset became an initial condition under uic.** The first startup bench used a plain nodeset for the conducting-state operating point. With uic, ngspice applied it at t = 0, so VBN started at 0.65 V and a bias without start-up would have passed. The nodeset is now scaled by a parameter that is set to 0 before the ramps. A copy of atrex_bias with the start-up gate tied to VSS gives start_ok = 0 and settle_us = 120 at tt and ss_cold.

**2.3 t_ck was short at ff_hot and lopsided.** The first delay inverter (W = 0.42 um nfet, 0.84 um pfet, L = 1.5 um) gave 494 ps at ff_hot, and its reset delay at tt was 1.8 times the firing delay, since the long pfet is far weaker than the nfet. The pfet is now 2.4 um wide and L is 1.4 um. The restore inverter's larger load makes up the rest of the delay.

**2.4 CKB edges were slow with the real slices.** Loaded with the 80 fF estimate, CKB edges were under 150 ps at ss_cold. With the real N slices they reached 153 ps, because the four pfet tail switches (8 um by 0.35 um) load CKB with about twice that estimate, and the restore inverter could not drive the transmission gate and the CKB driver fast enough. The restore inverter is now 2 um and 5 um wide and the CKB driver 10 um and 18 um, which brings every CK and CKB edge under 120 ps at ss_cold.

**2.5 A two-finger nfet fails the kit's parameter check at ff and -20 C.** nfet_01v8 with W = 5.5 um, nf = 2 and L = 0.15 um aborts the transient with a negative u0 at ff, -20 C. It runs at ff_hot, so the lock's corners do not show it. The CK pull-down (xa2n) is now a single finger.

**2.6 ff_hot is not the fastest clock corner.** At ff, -20 C and 1.9 V with the estimated loads, a development testbench in plain ngspice gave CKB firing 557 ps after CLK and CK resetting 645 ps after it, against 691 ps and 678 ps at ff_hot. Both stay above 0.5 ns. The hold margin of the encoder input register at that crossing is 0.65 ns in `make crossings` (doc/crossings.md), against 0.71 ns at ff_hot, so the margin holds.
