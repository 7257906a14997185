* The cells of bench model
* atrex_array, extracted by Magic
.subckt atrex_array VDD VSS VIN VRH VRL
X0 VIN VSS VSS sky130_fd_pr__res_high_po_5p73 l=16.37
.ends
