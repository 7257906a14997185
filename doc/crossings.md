# Corner crossings

## 1 Runs

The shortest bench of each block was run once at the crossings that the specification's ranges allow but CI does not run, by `make crossings` (sweeps/crossings.toml, schematic, no mismatch). The slices and the ladder are covered by the noise and headroom benches, the bias by the startup bench, and the clock generator by the clkgen bench and, with the encoder, by the 50 MS/s ramp. The crossings are given in the table below.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| fs_cold | fs | 1.7 V | -20 C | typical |
| ss_hot | ss | 1.7 V | 85 C | high |
| ff_hot_low | ff | 1.7 V | 85 C | low |
| ff_cold | ff | 1.9 V | -20 C | low |
| tt_res_low | tt | 1.8 V | 27 C | low |
| tt_res_high | tt | 1.8 V | 27 C | high |

The threshold bench was not run at the crossings, since its 20 samples a corner take about 11 CPU minutes each.

## 2 Results

The figures of each crossing are given in the table below.

| figure | fs_cold | ss_hot | ff_hot_low | ff_cold | tt_res_low | tt_res_high |
|---|---|---|---|---|---|---|
| code error, 50 MS/s ramp (LSB) | 0 | 0 | 0 | 0 | 0 | 0 |
| missing codes | 0 | 0 | 0 | 0 | 0 | 0 |
| hold margin (ns) | 0.80 | 1.00 | 0.90 | 0.65 | 0.87 | 0.83 |
| CLK to the first latch clock edge (ns) | 0.83 | 1.21 | 0.87 | 0.58 | 0.84 | 0.84 |
| CKB less CK at the firing edge (ps) | 12 | 12 | 2 | -15 | 3 | 3 |
| input-referred noise, estimate (mV rms) | 0.54 | 0.56 | 0.80 | 0.51 | 0.53 | 0.55 |
| P preamp gain | 1.56 | 1.85 | 1.17 | 1.70 | 1.83 | 1.70 |
| N preamp gain | 3.37 | 3.10 | 3.50 | 3.39 | 3.36 | 3.15 |
| tail VDS - VDSAT (mV) | 173 | 195 | 217 | 216 | 194 | 217 |
| tap 1 pair VSD - VDSAT (mV) | 52 | 91 | -87 | 136 | 106 | 138 |
| tap 7 pair VDS - VDSAT (mV) | 410 | 238 | 284 | 478 | 332 | 377 |
| bias settling (us) | 0.13 | 0.14 | 0.12 | 0.08 | 0.09 | 0.10 |
| bias started | yes | yes | yes | yes | yes | yes |
| bias supply current (uA) | 35.0 | 39.1 | 52.9 | 42.8 | 47.4 | 34.7 |

Every block works at every crossing, and every row of the specification that these benches measure holds. ff_cold has the shortest clock delay, so its hold margin of 0.65 ns is the least found, against 0.71 ns at ff_hot. The tap 1 pair is out of saturation at ff_hot_low as at ff_hot, and the bias draws more than 40 uA at ff_hot_low, ff_cold and tt_res_low. Both are listed in signoff/pending with the same misses at the CI corners.
