* ============================================================================
* atrex_ladder.spice        reference ladder, seven taps
* ============================================================================

* Eight equal res_high_po segments of 1 kohm between VRH and VRL. Tap k sits
* at VRL + k x 100 mV. W = 5.73 um keeps the head mismatch low enough for a
* tap sigma under 0.5 mV at the middle tap.

.subckt atrex_ladder VRH T7 T6 T5 T4 T3 T2 T1 VRL VSS

* segments, l from R(l) at tt: 979 ohm at 16 um plus 56.6 ohm per um
xr8 VRH T7  VSS sky130_fd_pr__res_high_po w=5.73 l=16.37
xr7 T7  T6  VSS sky130_fd_pr__res_high_po w=5.73 l=16.37
xr6 T6  T5  VSS sky130_fd_pr__res_high_po w=5.73 l=16.37
xr5 T5  T4  VSS sky130_fd_pr__res_high_po w=5.73 l=16.37
xr4 T4  T3  VSS sky130_fd_pr__res_high_po w=5.73 l=16.37
xr3 T3  T2  VSS sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2 T2  T1  VSS sky130_fd_pr__res_high_po w=5.73 l=16.37
xr1 T1  VRL VSS sky130_fd_pr__res_high_po w=5.73 l=16.37

.ends atrex_ladder
