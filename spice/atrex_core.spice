* ============================================================================
* atrex_core.spice        comparator array, bias and clock generator
* ============================================================================

.include atrex_array.spice

.subckt atrex_core VDD VSS VIN VRH VRL CLK T7 T6 T5 T4 T3 T2 T1

* comparator array, the drawn block
xarray VDD VSS VIN VRH VRL CKB VBN VBP T7 T6 T5 T4 T3 T2 T1 atrex_array

* bias and clocks; every latch fires on CKB, so CK is left open
xbias  VDD VSS VBN VBP atrex_bias
xclock CLK CK CKB VDD VSS atrex_clkgen

* estimated wires from the bias and clock generator to the array's ports
* Each runs about 50 um on metal 3 at about 0.1 fF/um. The array's own
* wiring comes from its extraction, or from nothing on the schematic.
cwire_vin  VIN  VSS 5f
cwire_ckb  CKB  VSS 5f
cwire_vbn  VBN  VSS 5f
cwire_vbp  VBP  VSS 5f

.ends atrex_core
