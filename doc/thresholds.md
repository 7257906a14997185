# Threshold records

## 1 Runs

The threshold bench (benches/threshold.sp with benches/threshold_search.sp) finds the seven comparator thresholds of the whole core by bisection within one mismatch sample, to 1 mV. Each search step ends once the slice under search has decided, with T and its own QB at opposite valid levels (doc/bench_notes.md 2.11). The specification's threshold rows hold |mean| + 3 sigma of each tap's error within 35 mV over 20 fixed-seed samples at every corner, on the extracted array. The records of sections 2 and 3 were made outside CI by the project's make targets on commit 9033c9a, with the P latch's resets at 0.42 um (doc/slice_notes.md 3.21), except the ss_cold rows of section 3, which were made on commit a865f88 with the slice before that change. Each sample run's figures are reduced by scripts/threshold_stats.py (mean, sigma with n - 1, and |mean| + 3 sigma). The extracted runs simulate the array's Magic extraction (wiring capacitance, no wire resistance) with the bias, clock generator and rig as schematic, and the schematic runs simulate the hand-written array.

## 2 Schematic and extracted array, 20 samples at each corner

`make threshold-compare` runs the threshold bench with 20 samples at the five corners, once with `--schematic` and once on the extraction (build/signoff/threshold_schematic and build/signoff/threshold_extracted). Its extracted half uses the same netlist, seeds and bench as the threshold rows of `signoff run signoff/atrex.toml` (`make threshold-compare JOBS=5` on commit 9033c9a). The table below sets the two side by side, in mV. The last column marks a tap whose mean moved by more than 3 mV or whose sigma moved by more than 25 %.

| corner | tap | mean, schematic | mean, extracted | sigma, schematic | sigma, extracted | abs(mean) + 3 sigma, schematic | abs(mean) + 3 sigma, extracted | moved |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.10 | 0.00 | 5.65 | 4.63 | 17.05 | 13.88 |  |
| tt | 2 | 1.10 | 0.25 | 5.82 | 3.85 | 18.55 | 11.80 | yes |
| tt | 3 | -0.10 | 1.35 | 5.15 | 4.03 | 15.56 | 13.44 |  |
| tt | 4 | -1.40 | -0.20 | 4.29 | 5.37 | 14.27 | 16.31 | yes |
| tt | 5 | 1.10 | 1.90 | 4.76 | 5.32 | 15.39 | 17.85 |  |
| tt | 6 | 0.40 | 1.15 | 5.92 | 5.21 | 18.16 | 16.79 |  |
| tt | 7 | 0.10 | 1.10 | 5.99 | 6.11 | 18.06 | 19.42 |  |
| ss_cold | 1 | 0.15 | -0.10 | 5.66 | 4.58 | 17.13 | 13.84 |  |
| ss_cold | 2 | 1.15 | 0.20 | 5.93 | 4.04 | 18.95 | 12.32 | yes |
| ss_cold | 3 | -0.15 | 1.35 | 5.23 | 4.07 | 15.85 | 13.56 |  |
| ss_cold | 4 | -1.45 | -0.20 | 4.66 | 5.54 | 15.44 | 16.81 |  |
| ss_cold | 5 | 1.15 | 1.70 | 5.16 | 5.30 | 16.64 | 17.59 |  |
| ss_cold | 6 | 0.50 | 0.75 | 6.05 | 5.12 | 18.66 | 16.11 |  |
| ss_cold | 7 | -0.10 | 0.85 | 6.48 | 6.29 | 19.55 | 19.73 |  |
| sf_cold | 1 | 0.10 | -0.10 | 5.65 | 4.52 | 17.05 | 13.67 |  |
| sf_cold | 2 | 1.25 | 0.45 | 5.84 | 3.90 | 18.77 | 12.15 | yes |
| sf_cold | 3 | 0.05 | 1.35 | 5.26 | 4.11 | 15.82 | 13.67 |  |
| sf_cold | 4 | -1.35 | -0.20 | 4.48 | 5.70 | 14.78 | 17.31 | yes |
| sf_cold | 5 | 1.40 | 1.80 | 5.18 | 5.38 | 16.94 | 17.94 |  |
| sf_cold | 6 | 0.55 | 1.05 | 6.07 | 5.16 | 18.75 | 16.52 |  |
| sf_cold | 7 | -0.10 | 0.90 | 6.47 | 6.28 | 19.50 | 19.73 |  |
| ff_hot | 1 | 0.05 | 0.05 | 5.73 | 4.63 | 17.23 | 13.93 |  |
| ff_hot | 2 | 1.20 | 0.20 | 5.77 | 3.88 | 18.51 | 11.84 | yes |
| ff_hot | 3 | -0.15 | 1.20 | 4.96 | 4.26 | 15.02 | 13.97 |  |
| ff_hot | 4 | -1.65 | -0.05 | 4.18 | 5.32 | 14.20 | 16.00 | yes |
| ff_hot | 5 | 1.40 | 2.35 | 4.59 | 5.24 | 15.16 | 18.08 |  |
| ff_hot | 6 | 0.25 | 1.35 | 5.92 | 5.57 | 18.01 | 18.05 |  |
| ff_hot | 7 | 0.10 | 1.45 | 5.60 | 5.93 | 16.91 | 19.25 |  |
| fs_hot | 1 | 0.20 | 0.00 | 5.83 | 4.64 | 17.70 | 13.92 |  |
| fs_hot | 2 | 1.20 | 0.15 | 5.80 | 3.86 | 18.59 | 11.72 | yes |
| fs_hot | 3 | -0.30 | 1.15 | 4.96 | 4.25 | 15.18 | 13.89 |  |
| fs_hot | 4 | -1.50 | -0.10 | 4.29 | 5.02 | 14.38 | 15.16 |  |
| fs_hot | 5 | 1.40 | 2.20 | 4.55 | 5.26 | 15.06 | 17.99 |  |
| fs_hot | 6 | 0.10 | 1.30 | 5.77 | 5.41 | 17.41 | 17.52 |  |
| fs_hot | 7 | 0.05 | 1.40 | 5.56 | 5.92 | 16.72 | 19.16 |  |

Every tap holds the 35 mV limit on both netlists at every corner, with 19.73 mV at worst (tap 7, sf_cold and ss_cold, extracted). No mean moved by more than 3 mV.

**Tap 2, sigma.** Its sigma fell by about a third on the extraction at every corner, from 5.7 mV to 5.9 mV on the schematic to 3.9 mV to 4.0 mV. The extraction splits every device into fingers, each with its own mismatch draw, so the two netlists do not share their samples, and the five corners use the same seeds, so this is one set of draws seen five times. The ratio of two independent 20-sample sigma estimates scatters by about 23 %, which makes a fall of a third about a 1.7 sigma event. The 200-sample records of section 3 give tap 2 a sigma of 4.5 mV, between the two.

**Tap 4, sigma.** Its sigma rose by 25 % to 27 % at tt, sf_cold and ff_hot (4.2 mV to 4.5 mV on the schematic, 5.3 mV to 5.7 mV on the extraction), within the same scatter. The 200-sample records give 5.4 mV.

The P slices' means sit about 1.2 mV higher on the extraction at tap 3 and about 1 mV lower at tap 2, and the N slices' about 1 mV higher at taps 4 to 7, within one search step. The array bench with bench drivers reads the nominal error of every slice within 1.5 mV on the extraction (doc/layout_notes.md).

## 3 200 samples at sf_cold and ss_cold

`make threshold-200` (WORST_CORNER = sf_cold) runs the threshold bench with 200 samples on the extracted array (build/signoff/threshold_200_sf_cold, `make threshold-200 WORST_CORNER=sf_cold JOBS=4` on commit 9033c9a). sf_cold holds the largest 20-sample figure of the five corners in section 2, 19.733 mV at tap 7, with ss_cold next at 19.730 mV at the same tap. The ss_cold rows come from `make threshold-200 WORST_CORNER=ss_cold` on commit a865f88, whose P latch still had 1 um resets, and were not run again. The table below gives each tap's statistics over the 200 samples beside the 20 samples of section 2 at the same corner, in mV.

| corner | tap | mean, 200 | sigma, 200 | abs(mean) + 3 sigma, 200 | abs(mean) + 3 sigma, 20 |
|---|---|---|---|---|---|
| sf_cold | 1 | -0.38 | 4.45 | 13.71 | 13.67 |
| sf_cold | 2 | 0.01 | 4.54 | 13.64 | 12.15 |
| sf_cold | 3 | 0.04 | 5.11 | 15.36 | 13.67 |
| sf_cold | 4 | 1.08 | 5.37 | 17.18 | 17.31 |
| sf_cold | 5 | 1.12 | 5.49 | 17.59 | 17.94 |
| sf_cold | 6 | 1.53 | 5.12 | 16.89 | 16.52 |
| sf_cold | 7 | 0.70 | 5.46 | 17.08 | 19.73 |
| ss_cold, a865f88 | 1 | -0.41 | 4.53 | 14.00 | 13.80 |
| ss_cold, a865f88 | 2 | -0.04 | 4.56 | 13.73 | 12.32 |
| ss_cold, a865f88 | 3 | -0.03 | 5.17 | 15.53 | 13.63 |
| ss_cold, a865f88 | 4 | 0.95 | 5.42 | 17.22 | 16.81 |
| ss_cold, a865f88 | 5 | 0.99 | 5.49 | 17.47 | 17.59 |
| ss_cold, a865f88 | 6 | 1.39 | 5.17 | 16.90 | 16.11 |
| ss_cold, a865f88 | 7 | 0.62 | 5.44 | 16.93 | 19.73 |

Every tap holds the 35 mV limit over the 200 samples, with 17.6 mV at worst (tap 5, sf_cold). Tap 7's 19.7 mV over 20 samples falls to 17.1 mV over 200, so it was the scatter of 20 samples. The smaller P resets moved the sf_cold statistics of taps 1 to 3 by 0.05 mV at most against the slice before them (13.72 mV, 13.65 mV and 15.31 mV on commit a865f88), and the P taps' sigmas of 4.5 mV to 5.1 mV are close to the first P slice's 4.8 mV to 5.5 mV there (section 4), so the lower P preamp gain did not widen their spread.

## 4 Records of the first P slice

The first P slice had nfet diode loads of 2/2 um and an 8/0.5 um latch pair, and the records below were made on it, at four corners, with the search's clock edge at 1 ns and a fixed read at 3.3 ns after it. On that design `make threshold-compare` gave at most 22.8 mV (tap 5, sf_cold, extracted) over 20 samples, and `make threshold-200` at sf_cold gave the statistics below in mV. They are kept as the record of that design and were not run again.

| tap | mean, 200 | sigma, 200 | abs(mean) + 3 sigma, 200 | abs(mean) + 3 sigma, CI's 20 |
|---|---|---|---|---|
| 1 | -0.47 | 4.82 | 14.92 | 16.73 |
| 2 | 0.58 | 5.51 | 17.13 | 18.43 |
| 3 | 0.30 | 4.78 | 14.64 | 12.67 |
| 4 | 0.40 | 5.25 | 16.15 | 18.23 |
| 5 | 0.84 | 5.47 | 17.26 | 22.82 |
| 6 | 0.55 | 5.05 | 15.70 | 16.68 |
| 7 | 0.53 | 4.76 | 14.81 | 17.38 |

Over those 200 samples every tap held the 35 mV limit, with 17.3 mV at worst (tap 5).
