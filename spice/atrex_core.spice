* ============================================================================
* atrex_core.spice        comparator array, bias and clock generator
* ============================================================================

.include atrex_array.spice

.subckt atrex_core VDD VSS VIN VRH VRL CLK PD T7 T6 T5 T4 T3 T2 T1

* comparator array, the drawn block
xarray VDD VSS VIN VRH VRL CK CKB VBN VBP T7 T6 T5 T4 T3 T2 T1 atrex_array

* bias and clocks
xbias  VDD VSS VBN VBP PD atrex_bias
xclock CLK PD CK CKB VDD VSS atrex_clkgen

* estimated wires from the pins, the bias and the clock generator
* Each runs about 50 um on metal 3 at about 0.1 fF/um. The array's own
* wiring comes from its extraction, or from nothing on the schematic.
cwire_vin  VIN  VSS 5f
cwire_pd   PD   VSS 5f
cwire_ck   CK   VSS 5f
cwire_ckb  CKB  VSS 5f
cwire_vbn  VBN  VSS 5f
cwire_vbp  VBP  VSS 5f

.ends atrex_core
