# Comparator slice design notes

## 1 Design

Each slice is a diode-loaded preamp with a 20 uA tail, a StrongARM latch of the opposite polarity and two output inverters, 20 devices in all. The notes below record the problems met while sizing the two slices, with the cause and the fix or the reason for none. Figures are from the schematic with the real atrex_bias and ladder and a 200 ohm source. Gains, common modes and noise come from benches/noise.sp in `signoff run signoff/atrex.toml`. The load sweeps, offsets and regeneration times come from development decks run while sizing, which are not kept in the project, so those figures cannot be rerun from this tree.

## 2 Notes

**2.1 The P preamp cannot reach a gain of 2.5.** The pfet_01v8_lvt pair at L = 0.35 um runs at moderate inversion (gm/I about 15 to 17 per volt), so a gain of 2.5 needs an nfet load overdrive near 0.45 V and an output common mode of about 0.95 V. The pair's source at tap 1 sits only 0.16 V (ff_hot) to 0.55 V (ss_cold) above its gate, because the kit's pfet_01v8_lvt threshold moves from 0.12 V (ff_hot) to 0.61 V (sf_cold). A sweep of the load over W = 0.42 um to 5 um and L = 0.5 um to 3 um found no size that gives 2.5 at tap 1 at any corner. The loads were set to W = 2 um, L = 2 um, which holds the common mode inside 0.7 V to 1.0 V at all four corners and gives a gain of 1.7 to 1.9 except at ff_hot. The latch offset is kept small instead (WL = 2 um2 nfet inputs), and the threshold sigma stays near 4 mV at tt.

**2.2 The tap 1 pair leaves saturation at ff_hot.** With the common mode at 0.73 V and the pair's source at 0.76 V, the tap 1 pair is about 70 mV short of saturation at ff_hot, and the tap 2 pair has about 20 mV. The gain at tap 2 drops to 1.15 there. No load size keeps the common mode above 0.7 V and the pair saturated at the same time, for the reason in 2.1. The comparator still decides correctly, with a systematic offset of about -1.5 mV at ff_hot.

**2.3 The N preamp common mode exceeds 0.9 V at tt and ff_hot.** The pfet_01v8_lvt diode loads move with the same 0.5 V threshold spread and with the supply, so the common mode spans 0.72 V (sf_cold) to 1.18 V (ff_hot), wider than the 0.35 V window. The loads (W = 4 um, L = 1.25 um) were set to keep the tap 7 pair saturated at ss_cold and sf_cold, which is the binding case. A high common mode only raises the pfet latch's overdrive, and the regeneration time stays under 0.65 ns at every corner.

**2.4 The tails did not match the bias diodes.** atrex_bias mirrors 1:1 from standard-threshold diodes (nfet_01v8 W = 48 um, pfet_01v8 W = 128 um, L = 1 um), while the first tails were lvt devices. Each tail is now an exact copy of its bias diode, including fingers and junction areas.

**2.5 P preamp noise is above its share at ff_hot.** The integrated preamp noise referred to the input is 0.69 mV at ff_hot against 0.6 mV, because the gain at tap 2 falls to 1.15 (2.2). The total estimate is 0.82 mV, inside the 1 mV limit.
