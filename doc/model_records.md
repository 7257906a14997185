# Model records

## 1 Runs

The real-number model (rtl/atrex_model.sv) compares VIN with seven thresholds on CLK rising, each at VRL + TAP_k (VRH - VRL) + OFFSET_k, and passes the thermometer code through the encoder. The records below are long runs of this model in Icarus, made outside CI by the make targets named in the table below. Every figure in this document comes from the model, and none from a transistor simulation. They all run at VRL = 0.5 V, VRH = 1.3 V, VDD = 1.8 V and 50 MS/s, with one compile of tb/atrex_model_records_tb.sv per case (thresholds passed with -P) and the arithmetic in scripts/model_records.py.

| command | what it runs | output | CPU time |
|---|---|---|---|
| `make model-linearity` | code density of a 65,536-sample ramp, 205 cases | build/model_records/linearity | about 800 s |
| `make model-spectrum` | 8192-point spectrum of a 24.98 MHz sine, 205 cases | build/model_records/spectrum | about 120 s |
| `make model-plots` | the two plots of section 4 from the runs above | doc/model_linearity.png, doc/model_spectrum.png | 1.1 s |

The cases are read from a threshold file, build/model_records/cases.txt, which `scripts/model_records.py cases` writes. Each line holds a case name, the set that it belongs to, the seven tap voltages (V) and the seven slice offsets (mV). The first case is the ideal one, with ideal taps at VRL + k LSB and no offset, which are the model's default parameters. Four are the corners below, and the other 200 are the samples of `make threshold-200` (extracted array, sf_cold, mismatch, of the first P slice, in build/signoff/threshold_200 before that folder took the corner's name, recorded in section 4 of the threshold records). Each sample's threshold errors error_t1_mv to error_t7_mv are loaded as OFFSET_1 to OFFSET_7 on ideal taps, which gives the same seven thresholds. The threshold bench finds each threshold by bisection to 1 mV, so these thresholds are known to about 0.5 mV.

Four more cases hold each corner's nominal thresholds, as the model's command bench found them with no mismatch (`make model-corners`, which runs the model bench at tt, ss_cold, sf_cold and ff_hot into build/signoff/model_corners, extracted array). `scripts/model_records.py cases FILE --model FOLDER` reads tap_t1_v to tap_t7_v and offset_t1_mv to offset_t7_mv from the command.log of each corner folder of that run. The run's spec/values.csv holds only the values of the specification's rows, so it can't supply them. `make model-linearity MODEL_CASES=FILE` runs any other threshold file.

## 2 Linearity

The linearity record is a code-density histogram of a linear ramp, chosen over a sine because the model has no input noise and no bandwidth limit. An ideal ramp then maps each code's count straight to its width, with no arcsine correction and no fit of the sine's amplitude and offset. The ramp runs from 0.45 V to 1.35 V, half an LSB beyond each end of the range, in 65,536 samples of 13.7 uV (1.4e-4 LSB) each. Transition k lies at the ramp's start plus one step for each sample with a code below k. DNL is the width of each inner code (1 to 6) against the ideal 100 mV LSB, and INL of code k (1 to 7) is the distance of its lower transition from VRL + k LSB, in LSB. No gain or offset is taken out, because the fine stage sees the absolute error. In all 205 cases every transition lies within 0.0068 mV of its loaded threshold, so the model and encoder quantize at exactly the thresholds that they are given.

The ideal case gives the DNL and INL in the table below.

| code | DNL (LSB) | INL (LSB) |
|---|---|---|
| 1 | -0.0001 | +0.0000 |
| 2 | +0.0000 | -0.0001 |
| 3 | +0.0000 | -0.0000 |
| 4 | +0.0000 | -0.0000 |
| 5 | +0.0000 | +0.0000 |
| 6 | -0.0001 | +0.0001 |
| 7 | | -0.0000 |

The nominal thresholds of the four corners give the worst DNL and INL in the table below. The slice offsets are found to 1 mV, so these figures are known to about 0.01 LSB.

| corner | worst abs(DNL) (LSB) | worst abs(INL) (LSB) |
|---|---|---|
| tt | 0.020 | 0.015 |
| ss_cold | 0.010 | 0.005 |
| sf_cold | 0.010 | 0.005 |
| ff_hot | 0.020 | 0.015 |

The 200 mismatch samples spread each code's DNL and INL as given in the table below, with sigma taken with n - 1.

| code | DNL mean | DNL sigma | DNL least | DNL greatest | INL mean | INL sigma | INL least | INL greatest |
|---|---|---|---|---|---|---|---|---|
| 1 | +0.0105 | 0.0749 | -0.1899 | +0.2000 | -0.0047 | 0.0482 | -0.1450 | +0.1451 |
| 2 | -0.0028 | 0.0756 | -0.2001 | +0.2501 | +0.0058 | 0.0551 | -0.1449 | +0.2150 |
| 3 | +0.0010 | 0.0671 | -0.2599 | +0.1801 | +0.0030 | 0.0478 | -0.1049 | +0.1151 |
| 4 | +0.0044 | 0.0783 | -0.1400 | +0.3100 | +0.0040 | 0.0525 | -0.1649 | +0.1750 |
| 5 | -0.0029 | 0.0763 | -0.2500 | +0.1799 | +0.0084 | 0.0547 | -0.1249 | +0.1850 |
| 6 | -0.0002 | 0.0722 | -0.1701 | +0.1801 | +0.0055 | 0.0505 | -0.1650 | +0.1650 |
| 7 | | | | | +0.0052 | 0.0476 | -0.1250 | +0.1450 |

Each sample's worst absolute DNL and INL spread over the 200 samples as given in the table below, in LSB. Percentiles are interpolated linearly between samples.

| figure | worst | mean | 50 % | 95 % | 99 % |
|---|---|---|---|---|---|
| worst abs(DNL) of a sample | 0.310 | 0.116 | 0.110 | 0.190 | 0.250 |
| worst abs(INL) of a sample | 0.215 | 0.089 | 0.085 | 0.145 | 0.175 |

One sample of 200 (sample 195) has a DNL above 0.3 LSB, +0.310 LSB at code 4, where tap 4 sits 13.5 mV low and tap 5 17.5 mV high. The specification's 0.3 LSB DNL limit holds for the slow ramp on transistors at the typical corner without mismatch, which this record does not judge, but the fine stage must absorb a code up to 31 % wide at sf_cold. The worst INL, 0.215 LSB, is the largest threshold error of the 200-sample run (21.5 mV, tap 2).

## 3 Spectrum

The spectrum record converts a sine of 4093 cycles in 8192 samples (24.98 MHz at 50 MS/s), 0.398 V peak about 0.9 V with a phase of 0.1 rad. The 0.398 V peak is 0.04 dB below the 0.4 V full scale. Sampling is coherent, so no window is used. The one-sided power spectrum of the codes is taken with the signal in its own bin. SNDR counts every other bin but DC as noise or distortion, SFDR is the signal against the largest other bin, and ENOB is (SNDR - 1.76 dB) / 6.02 dB.

The ideal case gives the figures in the table below.

| SNDR (dB) | ENOB (bits) | SFDR (dBc) | largest spur (bin) | its lowest harmonic | signal (dBFS) |
|---|---|---|---|---|---|
| 19.57 | 2.959 | 27.18 | 4027 (24.58 MHz) | 23 | -0.43 |

The nominal SNDR lies 0.25 dB below 6.02 N + 1.76 dB = 19.82 dB for N = 3, because the error of so coarse a quantizer is not uniform and not independent of the signal. Its fundamental is 0.43 dB below the input for the same reason. Near half the sample rate every harmonic folds close to the signal or to DC, and with 4093 and 8192 coprime each bin holds some harmonic, so the spectrum has no clean floor.

The nominal thresholds of the four corners give the figures in the table below.

| corner | SNDR (dB) | ENOB (bits) | SFDR (dBc) |
|---|---|---|---|
| tt | 19.62 | 2.966 | 27.24 |
| ss_cold | 19.60 | 2.963 | 27.21 |
| sf_cold | 19.60 | 2.963 | 27.21 |
| ff_hot | 19.62 | 2.966 | 27.24 |

The 200 mismatch samples spread the figures as given in the table below. Here the worst is the lowest, and the percentiles count from the lowest.

| figure | worst | mean | 1 % | 5 % | 50 % |
|---|---|---|---|---|---|
| SNDR (dB) | 19.09 | 19.52 | 19.21 | 19.31 | 19.53 |
| ENOB (bits) | 2.879 | 2.949 | 2.899 | 2.916 | 2.951 |
| SFDR (dBc) | 24.81 | 27.19 | 25.35 | 26.18 | 27.22 |

The worst sample for both SNDR and SFDR is sample 59, whose largest spur is the third harmonic (bin 4087). The mismatch costs at most 0.48 dB of SNDR, or 0.08 bit.

## 4 Plots

The plots below are drawn by scripts/plot_model_records.py (`make model-plots`) from the two runs above. The linearity plot shows the nominal DNL and INL of each code with the least to greatest and the 5 % to 95 % spread of the 200 samples.

![Model DNL and INL, nominal and 200 samples at sf_cold](model_linearity.png)

The spectrum plot shows the nominal case.

![Model output spectrum, nominal thresholds](model_spectrum.png)
