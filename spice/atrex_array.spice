* ============================================================================
* atrex_array.spice        ladder and seven comparator slices
* ============================================================================

.include atrex_ladder.spice
.include atrex_slice_p.spice
.include atrex_slice_n.spice

.subckt atrex_array VDD VSS VIN VRH VRL CKB VBN VBP T7 T6 T5 T4 T3 T2 T1

* ladder
xladder VRH TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 VRL VSS atrex_ladder

* pfet-input slices, taps 1 to 3
xslice1 VIN TAP1 CKB VBP T1 VDD VSS atrex_slice_p
xslice2 VIN TAP2 CKB VBP T2 VDD VSS atrex_slice_p
xslice3 VIN TAP3 CKB VBP T3 VDD VSS atrex_slice_p

* nfet-input slices, taps 4 to 7
xslice4 VIN TAP4 CKB VBN T4 VDD VSS atrex_slice_n
xslice5 VIN TAP5 CKB VBN T5 VDD VSS atrex_slice_n
xslice6 VIN TAP6 CKB VBN T6 VDD VSS atrex_slice_n
xslice7 VIN TAP7 CKB VBN T7 VDD VSS atrex_slice_n

* Dummy ladder bars at both ends of the column, shorted to VSS. LVS keeps
* resistors that it would drop if they were MOS devices, so they are listed
* here and never in the ladder.
xdummy_low  VSS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=16.37
xdummy_high VSS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=16.37

.ends atrex_array
