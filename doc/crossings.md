# Corner crossings

## 1 Runs

The shortest bench of each block was run once at the crossings that the specification's ranges allow but CI does not run, by `make crossings` (sweeps/crossings.toml, no mismatch). The comparator array is simulated extracted, as in CI, and the bias, clock generator and encoder as schematic. The noise and decision benches hold the slices as schematic, since they instantiate the slice files directly. The slices and the ladder are covered by the threshold, noise, decision and headroom benches, the bias by the startup bench, and the clock generator by the clkgen bench and, with the encoder, by the 50 MS/s ramp. The crossings are given in the table below. fs_hot has since become the fifth corner of the lock, which CI runs, so `make crossings` no longer runs it, and its columns below record the first cut at that crossing.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| fs_cold | fs | 1.7 V | -20 C | typical |
| fs_hot | fs | 1.7 V | 85 C | low |
| ss_hot | ss | 1.7 V | 85 C | high |
| ff_hot_low | ff | 1.7 V | 85 C | low |
| ff_cold | ff | 1.9 V | -20 C | low |
| tt_res_low | tt | 1.8 V | 27 C | low |
| tt_res_high | tt | 1.8 V | 27 C | high |

## 2 Results

The figures of each crossing are given in the table below. The threshold figure is the largest nominal error of the seven comparators, found by the threshold bench's bisection to 1 mV with no mismatch.

| figure | fs_cold | fs_hot | ss_hot | ff_hot_low | ff_cold | tt_res_low | tt_res_high |
|---|---|---|---|---|---|---|---|
| code error, 50 MS/s ramp (LSB) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| missing codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold margin (ns) | 0.93 | 0.95 | 1.12 | 1.02 | 0.73 | 0.97 | 0.95 |
| CLK to the first latch clock edge (ns) | 0.87 | 1.09 | 1.26 | 0.90 | 0.60 | 0.87 | 0.87 |
| CKB less CK at the firing edge (ps) | -2 | 5 | -1 | -7 | -26 | -10 | -10 |
| largest nominal threshold error (mV) | 0.5 | 1.5 | 1.5 | 1.5 | 0.5 | 0.5 | 0.5 |
| input-referred noise, estimate (mV rms) | 0.51 | 0.90 | 0.58 | 0.76 | 0.50 | 0.53 | 0.54 |
| P preamp gain | 1.71 | 1.38 | 1.99 | 1.83 | 1.88 | 1.98 | 1.83 |
| N preamp gain | 3.37 | 3.60 | 3.10 | 3.50 | 3.39 | 3.36 | 3.15 |
| P decision, 1 mV (ns) | 0.98 | 0.68 | 0.86 | 0.65 | 0.77 | 0.71 | 0.94 |
| N decision, 1 mV (ns) | 0.52 | 0.51 | 0.67 | 0.46 | 0.41 | 0.50 | 0.55 |
| P decision, 0.1 mV (ns) | 1.22 | 0.78 | 0.99 | 0.82 | 0.99 | 0.87 | 1.12 |
| N decision, 0.1 mV (ns) | 0.60 | no edge | 0.76 | 0.55 | 0.49 | 0.58 | 0.63 |
| tail VDS - VDSAT (mV) | 167 | 155 | 187 | 211 | 211 | 188 | 210 |
| tap 1 pair VSD - VDSAT (mV) | 149 | -78 | 191 | 28 | 255 | 214 | 250 |
| tap 7 pair VDS - VDSAT (mV) | 432 | 402 | 252 | 302 | 496 | 348 | 394 |
| bias settling (us) | 0.13 | 0.16 | 0.14 | 0.12 | 0.08 | 0.09 | 0.10 |
| bias started | yes | yes | yes | yes | yes | yes | yes |
| bias supply current (uA) | 35.0 | 53.3 | 39.1 | 52.9 | 42.8 | 47.4 | 34.7 |

Every block works at every crossing, and every row of the specification that these benches measure holds, with the nominal threshold errors at 1.5 mV or less. ff_cold has the shortest clock delay, so its hold margin of 0.73 ns is the least found. The tap 1 pfet pair is 78 mV short of saturation at fs_hot, where the P preamp gain at tap 2 falls to 1.38 and the noise estimate with the slices at taps 2 and 5 rises to 0.90 mV. The bias supply current of this table belongs to the first cut's 20 uA branches, which drew more than 40 uA at fs_hot, ff_hot_low, ff_cold and tt_res_low. Section 3 gives the present figures, all within 40 uA. At fs_hot the N slice does not decide 0.1 mV below tap 7 (no edge), as at sf_cold, because its own nominal offset at that tap is larger than 0.1 mV. That figure carries no row.

## 3 Routed encoder and 10 uA bias branches

The table above was made before the encoder was placed and routed and before the bias branches went to 10 uA (doc/bias_clkgen_notes.md 3.1). The ramp and startup benches were run again at the crossings on the present tree by `signoff sim sweeps/crossings.toml ramp startup --corner fs_cold,fs_hot,ss_hot,ff_hot_low,ff_cold,tt_res_low,tt_res_high --samples 0 --out build/signoff/crossings_routed`, with the extracted array, the routed encoder with its clock tree and the schematic bias and clock generator. Their figures are given in the table below. The hold margin now counts from the clock tree's later leaf at the input register, and t_decide_ns and t_reset_ns are the latest slice output edge after CLK rising and the earliest after CLK falling.

| figure | fs_cold | fs_hot | ss_hot | ff_hot_low | ff_cold | tt_res_low | tt_res_high |
|---|---|---|---|---|---|---|---|
| code error, 50 MS/s ramp (LSB) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| missing codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hold margin (ns) | 0.69 | 0.75 | 0.83 | 0.83 | 0.57 | 0.74 | 0.74 |
| t_decide_ns | 2.17 | 2.07 | 2.49 | 1.84 | 1.71 | 1.90 | 2.22 |
| t_reset_ns | 1.12 | 1.17 | 1.30 | 1.08 | 0.79 | 1.02 | 1.02 |
| bias settling (us) | 0.14 | 0.15 | 0.13 | 0.08 | 0.09 | 0.11 | 0.13 |
| bias started | yes | yes | yes | yes | yes | yes | yes |
| bias supply current (uA) | 17.6 | 26.7 | 19.6 | 26.5 | 21.4 | 23.7 | 17.4 |
| N tail current (uA) | 17.3 | 26.6 | 19.4 | 26.3 | 21.0 | 23.5 | 17.2 |
| P tail current (uA) | 17.2 | 26.2 | 19.2 | 25.9 | 20.9 | 23.2 | 17.0 |

Every ramp converts with no code error and no missing code, and the least hold margin, 0.57 ns at ff_cold, keeps 0.42 ns above the 0.15 ns row. The bias now stays within 40 uA at every crossing. Two slice edges fall outside the input delays that the encoder flow takes from the lock's corners (doc/flow_notes.md). The latest decision at ss_hot comes 25 ps after the 2.47 ns maximum, against 7.3 ns of setup slack on the thermometer paths, and the earliest reset at ff_cold comes 56 ps before the 0.85 ns minimum, against 0.33 ns of hold slack. The ramp's own hold margin at ff_cold, measured on transistors with the tree, is the figure that covers this case.
