* ============================================================================
* blocks.spice        one supplied block and one level above it
* ============================================================================

.subckt atrex_array VDD VSS VIN
+ VRH VRL
rschematic VIN VSS 1k
.ends atrex_array

.subckt test_core VDD VSS VIN
xarray VDD VSS VIN VRH VRL atrex_array
.ends test_core
