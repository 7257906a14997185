# Bias and clock generator design notes

## 1 Design

atrex_bias is a beta multiplier with a 4:1 nfet pair and a res_high_po degeneration resistor of about 5.4 kohm (W = 2.85 um, L = 45 um). Its two diodes are half-width copies of the preamp tails (nfet_01v8 W = 24 um, pfet_01v8 W = 64 um, L = 1 um) at 10 uA, the tails' current density, so every tail mirrors 2:1 and the block draws about 20 uA at tt. The loop runs in weak to moderate inversion, so the current follows n UT ln 4 / R and spreads less over the corners than a square-law constant-gm bias. Three devices form the start-up branch, which pulls VBP down only while VBN is low. Five more devices serve power-down (section 4), for 12 devices and one resistor in all.

atrex_clkgen delays CLK through one long-channel inverter, restores the edge, and then splits it into CK (two inverters) and CKB (a transmission gate and one inverter). A minimum-size cross-coupled pair between CK and CKB aligns the firing edges. PD turns the restore inverter into a NOR gate, which adds two devices for 18 in all (section 4).

The figures in the table below come from the schematic in `signoff run signoff/atrex.toml`. The bias figures come from benches/startup.sp. The clock figures come from benches/clkgen.sp, which measures from CLK at the core's pin with the real slices, ladder and bias as the load, and takes the slowest 10 to 90 % edge of CK and CKB.

| corner | tail current N, P (uA) | bias supply (uA) | settle_us | t_ck of CK rising, falling (ps) | skew of CKB to CK, firing and reset (ps) | slowest edge (ps) |
|---|---|---|---|---|---|---|
| tt | 19.7, 19.5 | 39.9 | 0.10 | 839, 830 | 3, 7 | 113 |
| ss_cold | 14.8, 14.8 | 30.3 | 0.13 | 952, 1063 | 17, 5 | 121 |
| sf_cold | 20.4, 20.1 | 41.3 | 0.10 | 795, 1048 | 3, 5 | 119 |
| ff_hot | 27.1, 26.5 | 54.3 | 0.05 | 745, 692 | -5, 4 | 116 |

## 2 Notes

**2.1 Both tail copies cannot share one branch.** The pfet copy needs 1.03 V of VSG at 20 uA at tt and 1.16 V at sf_cold, and the nfet copy needs 0.61 V. A single branch holding both diodes and a pass device would have left the bias near 22 uA, but it has no headroom at 1.7 V. The bias therefore runs two branches, and the start-up branch must draw no static current. The first cut ran both at the full 20 uA of a tail and drew 54.3 uA at ff_hot. The branches now run at 10 uA with half-width diodes (3.1). The start-up pfet sees VBP - VBN of at most 0.38 V against a threshold of 1.05 V to 1.31 V once the loop runs, and its branch carries under 2 pA at all four corners.

**2.2 A nodeset became an initial condition under uic.** The first startup bench used a plain nodeset for the conducting-state operating point. With uic, ngspice applied it at t = 0, so VBN started at 0.65 V and a bias without start-up would have passed. The nodeset is now scaled by a parameter that is set to 0 before the ramps. A copy of atrex_bias with the start-up gate tied to VSS gives start_ok = 0 and settle_us = 120 at tt and ss_cold.

**2.3 t_ck was short at ff_hot and lopsided.** The first delay inverter (W = 0.42 um nfet, 0.84 um pfet, L = 1.5 um) gave 494 ps at ff_hot, and its reset delay at tt was 1.8 times the firing delay, since the long pfet is far weaker than the nfet. The pfet is now 2.4 um wide and L is 1.4 um. The restore inverter's larger load makes up the rest of the delay.

**2.4 CKB edges were slow with the real slices.** Loaded with the 80 fF estimate, CKB edges were under 150 ps at ss_cold. With the real N slices they reached 153 ps, because the four pfet tail switches (8 um by 0.35 um) load CKB with about twice that estimate, and the restore inverter could not drive the transmission gate and the CKB driver fast enough. The restore inverter is now 2 um and 5 um wide and the CKB driver 10 um and 18 um, which brings every CK and CKB edge under 120 ps at ss_cold.

**2.5 A two-finger nfet fails the kit's parameter check at ff and -20 C.** nfet_01v8 with W = 5.5 um, nf = 2 and L = 0.15 um aborts the transient with a negative u0 at ff, -20 C. It runs at ff_hot, so the lock's corners do not show it. The CK pull-down (xa2n) is now a single finger.

**2.6 ff_hot is not the fastest clock corner.** At ff, -20 C and 1.9 V with the estimated loads, a development testbench in plain ngspice gave CKB firing 557 ps after CLK and CK resetting 645 ps after it, against 691 ps and 678 ps at ff_hot. Both stay above 0.5 ns. The hold margin of the encoder input register at that crossing is 0.65 ns in `make crossings` (doc/crossings.md), against 0.71 ns at ff_hot, so the margin holds.

## 3 Recorded attempts on the bias supply current

The plan gives atrex_bias 40 uA at every corner, and the first cut, with both diodes exact tail copies at 20 uA, drew 41.3 uA at sf_cold and 54.3 uA at ff_hot. Each attempt below is a patch in sweeps/attempts/ that `make attempt-NAME` applies to a copy of the committed tree. The copy then runs the noise, headroom and startup benches at the lock's four corners and at the fs_hot crossing, with no mismatch. With `ATTEMPT_VIEW=` the bias and the slices are simulated as schematics and the headroom bench takes this tree's drawn array, extracted, as in CI. Each run takes about 27 s of wall time and 40 s of CPU time on two cores.

The reference figures of the first cut come from `taskset -c 3 signoff sim signoff/atrex.toml noise headroom startup --corner tt,ss_cold,sf_cold,ff_hot --samples 0 --out build/signoff/bias_reference`, listed in the table below. Tail currents are those of the conducting state, and the tail margin is the smallest of the seven slices.

| corner | bias_ua | tail N, P (uA) | start_ok | settle_us | tail margin (mV) | gain P, N |
|---|---|---|---|---|---|---|
| tt | 39.9 | 19.7, 19.5 | 1 | 0.10 | 200.5 | 1.90, 3.24 |
| ss_cold | 30.3 | 14.9, 14.8 | 1 | 0.13 | 181.4 | 1.80, 2.90 |
| sf_cold | 41.3 | 20.3, 20.1 | 1 | 0.10 | 190.4 | 1.99, 3.04 |
| ff_hot | 54.3 | 27.1, 26.5 | 1 | 0.05 | 211.3 | 1.90, 3.54 |

### 3.1 Recorded attempt: half-current branches with 2:1 tail mirrors

Both diodes are cut to half the tail width (nfet 24 um, pfet 64 um, L = 1 um) and run at 10 uA, so they keep the tails' current density and VGS, and every tail mirrors its diode 2:1. The nfet pair stays 4:1 (96 um), and the res_high_po length goes from 21.9 um to 45.0 um for the same tail currents. The figures come from `taskset -c 3-4 make attempt-bias_half_branches ATTEMPT_VIEW=` (build/attempts/bias_half_branches.log) and are listed in the table below.

| corner | bias_ua | tail N, P (uA) | start_ok | settle_us | tail margin (mV) | gain P, N |
|---|---|---|---|---|---|---|
| tt | 20.0 | 19.8, 19.5 | 1 | 0.13 | 200.4 | 1.90, 3.24 |
| ss_cold | 15.2 | 14.9, 14.9 | 1 | 0.14 | 181.0 | 1.81, 2.90 |
| sf_cold | 20.6 | 20.2, 20.2 | 1 | 0.11 | 190.3 | 2.00, 3.04 |
| ff_hot | 27.1 | 27.0, 26.5 | 1 | 0.08 | 211.4 | 1.90, 3.54 |
| fs_hot | 26.7 | 26.6, 26.2 | 1 | 0.15 | 154.6 | 1.37, 3.61 |

The attempt meets 40 uA at all four corners with 12.9 uA to spare at ff_hot, and at the fs_hot crossing too. The tail currents, tail margins and preamp gains match the reference within 0.6 %, start-up holds and settling stays under 0.15 us. The device count is unchanged. What it gives up is the exact copy of each tail. The half-width diodes have a threshold sigma larger by sqrt(2), which moves every tail of one polarity together and so changes no comparator offset, and the larger resistor takes about twice the area. The mismatch spread of the tail current was not simulated.

### 3.2 Recorded attempt: quarter-current VBP branch

The VBN branch keeps its exact N tail copy at 20 uA. The VBP diode is a quarter of the P tail (pfet 32 um) at 5 uA, and the full-width xmp2 mirrors it 4:1 into the VBN diode, so the P tails mirror VBP 4:1. The nfet pair becomes two equal 48 um devices, which sees the same 4:1 current density, and the resistor grows to 91.4 um. The figures come from `taskset -c 3-4 make attempt-bias_quarter_vbp ATTEMPT_VIEW=` (build/attempts/bias_quarter_vbp.log) and are listed in the table below.

| corner | bias_ua | tail N, P (uA) | start_ok | settle_us | tail margin (mV) | gain P, N |
|---|---|---|---|---|---|---|
| tt | 25.0 | 19.7, 19.5 | 1 | 0.29 | 200.6 | 1.90, 3.24 |
| ss_cold | 19.0 | 14.9, 14.8 | 1 | 119.88 | 181.3 | 1.80, 2.90 |
| sf_cold | 26.1 | 20.6, 20.4 | 1 | 119.85 | 189.4 | 2.00, 3.05 |
| ff_hot | 34.0 | 27.0, 26.5 | 1 | 0.13 | 211.3 | 1.90, 3.54 |
| fs_hot | 33.1 | 26.2, 25.9 | 1 | 0.12 | 155.9 | 1.38, 3.60 |

The supply current meets 40 uA everywhere, but the attempt fails start-up. After the fast supply ramp at ss_cold and sf_cold, the N tail is still outside its 5 % band at the end of the 120 us run, so settle_us exceeds the 5 us limit, although the final currents lie within 4 % of the conducting state. The cause of the slow tail was not traced further, since attempt 3.1 reaches a lower current without the asymmetric branch.

### 3.3 Recorded attempt: diffusion degeneration resistor at 1:1

Both diodes stay exact tail copies with 1:1 mirrors. The res_high_po degeneration is replaced by an N diffusion resistor (res_generic_nd, W = 1 um, L = 24.6 um), whose positive temperature coefficient takes out part of the PTAT rise, and its length is set for 40 uA at ff_hot. The figures come from `taskset -c 3-4 make attempt-bias_diffusion_resistor ATTEMPT_VIEW=` (build/attempts/bias_diffusion_resistor.log) and are listed in the table below.

| corner | bias_ua | tail N, P (uA) | start_ok | settle_us | tail margin (mV) | gain P, N |
|---|---|---|---|---|---|---|
| tt | 36.0 | 17.8, 17.6 | 1 | 0.10 | 207.8 | 1.85, 3.17 |
| ss_cold | 31.2 | 15.3, 15.2 | 1 | 0.13 | 179.8 | 1.82, 2.92 |
| sf_cold | 36.9 | 18.2, 18.0 | 1 | 0.10 | 199.8 | 1.93, 2.96 |
| ff_hot | 42.0 | 21.0, 20.5 | 1 | 0.08 | 233.1 | 1.83, 3.37 |
| fs_hot | 43.0 | 21.3, 21.1 | 1 | 0.14 | 173.5 | 1.51, 3.47 |

The spread over the lock's corners drops from 1.79:1 to 1.35:1, but the attempt misses on both sides. It still draws 42.0 uA at ff_hot, so a length for 40 uA would lower the tails further, and the tt tail already falls from 19.7 uA to 17.8 uA, which costs 0.05 of P gain at tt and 0.07 at ff_hot. With 1:1 mirrors the bias always draws twice the tail current, so the tails can never exceed 20 uA at ff_hot, and a flatter reference alone cannot hold the slices' currents inside the budget.

### 3.4 Whether the budget is reachable

The budget is reachable. The note in 2.1 took the two branches at the full tail current as given, because each diode was an exact tail copy. The tails need only the diode's VGS, so the diodes can run at a fraction of the tail current at the same current density, and the bias current then falls by the mirror ratio while every tail stays where it was. Attempt 3.1 does this at 2:1 and draws 27.1 uA at ff_hot. A ratio above 2:1 would save more, at the cost of a larger resistor and a larger systematic spread of the tails. The other two attempts show what does not work. An asymmetric 5 uA VBP branch settles too slowly at cold corners, and a temperature-compensated resistor cannot bring a 1:1 design under 40 uA without lowering the tails. Attempt 3.1 was taken into spice/atrex_bias.spice, and benches/array.sp drives the same half-width diodes at 10 uA.

## 4 Power-down

### 4.1 Design

PD high forces atrex_bias into its zero-current state and holds the latch clocks at their reset levels. In the bias, a pfet pulls VBP to VDD and an nfet pulls VBN to VSS. Once the loop is off, both hold their node against leakage alone, so they are small (W = 1 um, L = 0.5 um). The start-up sense pfet then has the whole supply across its gate and source and holds kick at VDD, so the start-up pull-down is cut by an nfet in series with it, gated by the inverted PD. Releasing PD leaves VBP at VDD and VBN at VSS, and the start-up branch restarts the loop from that state at every wake-up. The added devices are listed in the table below.

| block | device | function |
|---|---|---|
| atrex_bias | xmi1, xmi2 | PD inverter, gives PDB |
| atrex_bias | xmd1 | VBP to VDD while PD is high |
| atrex_bias | xmd2 | VBN to VSS while PD is high |
| atrex_bias | xms4 | series switch under the start-up pull-down xms1, open while PD is high |
| atrex_clkgen | xd3p | series pfet in the pull-up of the restore inverter, 20 um wide so the firing edge of mid slows little |
| atrex_clkgen | xd3n | holds mid low while PD is high |

In atrex_clkgen, mid low gives CK low and CKB high, the same state as CLK low, so both paths are gated at the one node that they share and their skew is unchanged. The gate adds 15 ps to 28 ps to the firing delay and under 1 ps to the reset delay.

### 4.2 Figures

The figures below come from commit 9715fe1, with the bias and the clock generator as schematics and the array extracted. The bias figures were made by `signoff sim signoff/atrex.toml startup --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/pd_startup`. The start-up bench now has a third run, in which the supply is up, the operating point is taken with PD high and PD falls at 0.5 us. Its settling time is measured from PD falling at the block's pin, and start_ok requires every tail below 1 % of its conducting-state current in power-down and back within 5 % of it after the release. The bias's supply current in power-down is taken over the 100 ns before the release.

| corner | tail N, P (uA) | settle, fast ramp (us) | settle, slow ramp (us) | settle, PD release (us) | start_ok | bias supply in power-down (nA) |
|---|---|---|---|---|---|---|
| tt | 19.75, 19.50 | 0.131 | 0 | 0.165 | 1 | 0.26 |
| ss_cold | 14.94, 14.87 | 0.171 | 0 | 0.213 | 1 | 0.012 |
| sf_cold | 20.23, 20.16 | 0.125 | 0 | 0.157 | 1 | 0.013 |
| ff_hot | 27.03, 26.49 | 0.077 | 0 | 0.113 | 1 | 32.3 |
| fs_hot | 26.55, 26.18 | 0.194 | 0 | 0.238 | 1 | 16.6 |

The release settles more slowly than the fast supply ramp at every corner, and at fs_hot it takes 0.238 us. The encoder's 16 CLK cycles after release (320 ns at 50 MS/s) therefore cover the slowest settling with a factor of 1.35, not the factor of two that the count was chosen for.

The clock figures were made by `signoff sim signoff/atrex.toml clkgen --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/pd_clkgen`. The table below compares them with the same bench on commit 9033c9a, before the gate.

| corner | t_fire_ns, before and with the gate | t_ck_reset_ns | skew_fire_ps, before and with | skew_reset_ps | slowest edge (ps) | clock_ok |
|---|---|---|---|---|---|---|
| tt | 0.869, 0.890 | 0.865 | -8.4, -5.6 | 2.3 | 163 | 1 |
| ss_cold | 1.000, 1.029 | 1.103 | -5.5, 1.1 | 4.0 | 205 | 1 |
| sf_cold | 0.827, 0.855 | 1.083 | -22.0, -17.3 | 8.3 | 203 | 1 |
| ff_hot | 0.764, 0.779 | 0.724 | -11.7, -11.1 | -1.9 | 159 | 1 |
| fs_hot | 1.086, 1.104 | 0.966 | 6.2, 8.9 | -1.0 | 184 | 1 |

benches/pd_clock.sp runs atrex_core with the extracted array at 50 MHz. PD rises 1 ns after CLK rising (as CK fires), 1 ns before and 1 ns after CLK falling, and 1 ns before the next CLK rising, stays high across one CLK rising edge, and falls 35 ns into each 60 ns slot. pd_clock_ok is 1 when, in every slot, CK is below 10 % and CKB above 90 % of the supply within one CLK period of PD rising and from the CLK rising edge inside the hold until PD falls, and both clocks fire and reset again after the release. The settle time is measured from PD rising at the core's pin to the last moment that either clock is away from its reset level. A second run holds CLK low and PD high from the operating point and takes the supply currents over the last 10 ns of 20 ns. The clock generator's own current comes from a metered copy with its own kit buffers, whose outputs carry only the wire estimates. The core figure is the core's VDD current (array, bias and clock generator). The figures were made by `signoff sim signoff/atrex.toml pd_clock --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/pd_clock` and are listed in the table below.

| corner | pd_clock_ok | worst settle (ns) | PD falling to the next firing (ns) | clock generator in power-down (nA) | core in power-down (uA) |
|---|---|---|---|---|---|
| tt | 1 | 0.86 | 5.96 | 1.30 | 0.058 |
| ss_cold | 1 | 1.09 | 6.13 | 0.017 | 0.0004 |
| sf_cold | 1 | 0.81 | 5.96 | 0.020 | 0.0003 |
| ff_hot | 1 | 0.70 | 5.90 | 376 | 5.61 |
| fs_hot | 1 | 1.10 | 6.20 | 91.3 | 9.90 |

The clock generator's current in power-down is the leakage of its off devices with CLK low, which it draws without PD as well. The core draws 9.90 uA at fs_hot, almost all of it in the array, since the bias and the clock generator draw about 0.11 uA of it. That leaves about 0.1 uA of the 10 uA budget for the encoder. The whole converter draws 9.91 uA from VDD there in the power-down bench (doc/datasheet.md section 12), within the budget by 0.09 uA, since the routed encoder leaks far less than the 0.28 uA that its Liberty tables give at ff, 100 C and 1.95 V.

The planted fault tests/faults/startup_switch_polarity.patch gates the series switch with PD in place of PDB, so the start-up is cut whenever the converter runs. On a copy with the patch, `signoff sim signoff/atrex.toml startup --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 2 --out build/signoff/fault_switch_polarity` gives start_ok = 0 and settle_us = 120 at all five corners, so bias_startup and bias_started fail, while the unpatched tree passes both.

### 4.3 Notes

**4.3.1 The release run read ringing tail currents.** With the trapezoidal rule, the first release run at tt ended with the tails at 18.4 uA and 20.9 uA against 19.75 uA and 19.50 uA in the conducting state, and a settle time of 2 us, while VBN and VBP had settled to 0.1 mV. The gates' step after the release kicks the drain capacitance of every tail, and the trapezoidal rule leaves the currents of the drain sources ringing. The release run uses Gear integration, which must be set after the run's reset because reset restores the options. The tail currents then match the conducting state within 0.01 %.

**4.3.2 The start-up's series switch moved the context of an older fault.** tests/faults/startup_gate_on_vbp.patch no longer applied once xms1's source moved to the switch. The patch was made again against the new file with the same change and header, and it still fails bias_startup at tt and fs_hot.

