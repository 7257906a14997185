* ============================================================================
* atrex_core.spice        ladder, seven slices, bias and clock generator
* ============================================================================

.subckt atrex_core VDD VSS VIN VRH VRL CLK T7 T6 T5 T4 T3 T2 T1

* ladder
xladder VRH TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 VRL VSS atrex_ladder

* bias and clocks
xbias  VDD VSS VBN VBP atrex_bias
xclock CLK CK CKB VDD VSS atrex_clkgen

* pfet-input slices, taps 1 to 3
xslice1 VIN TAP1 CK VBP T1 VDD VSS atrex_slice_p
xslice2 VIN TAP2 CK VBP T2 VDD VSS atrex_slice_p
xslice3 VIN TAP3 CK VBP T3 VDD VSS atrex_slice_p

* nfet-input slices, taps 4 to 7
xslice4 VIN TAP4 CKB VBN T4 VDD VSS atrex_slice_n
xslice5 VIN TAP5 CKB VBN T5 VDD VSS atrex_slice_n
xslice6 VIN TAP6 CKB VBN T6 VDD VSS atrex_slice_n
xslice7 VIN TAP7 CKB VBN T7 VDD VSS atrex_slice_n

* estimated wire loads
* The array is about 7 x 12 um of slice pitch plus the ladder beside it.
* Metal 2 at about 0.1 fF/um gives the figures below, until extraction
* replaces them.
cwire_vin  VIN  VSS 30f
cwire_ck   CK   VSS 15f
cwire_ckb  CKB  VSS 20f
cwire_vbn  VBN  VSS 10f
cwire_vbp  VBP  VSS 10f
cwire_tap1 TAP1 VSS 3f
cwire_tap2 TAP2 VSS 3f
cwire_tap3 TAP3 VSS 3f
cwire_tap4 TAP4 VSS 3f
cwire_tap5 TAP5 VSS 3f
cwire_tap6 TAP6 VSS 3f
cwire_tap7 TAP7 VSS 3f

.ends atrex_core
