* ============================================================================
* atrex.spice        analog core and encoder
* ============================================================================

.include atrex_core.spice
.include ../build/atrex_encoder.spice

.subckt atrex VDD VSS VIN VRH VRL CLK RST_N PD D2 D1 D0

xcore VDD VSS VIN VRH VRL CLK PD T7 T6 T5 T4 T3 T2 T1 atrex_core
xencoder CLK RST_N PD T7 T6 T5 T4 T3 T2 T1 D2 D1 D0 VDD VSS atrex_encoder

* estimated wire loads, slice outputs to the encoder's input register
cwire_t1 T1 VSS 5f
cwire_t2 T2 VSS 5f
cwire_t3 T3 VSS 5f
cwire_t4 T4 VSS 5f
cwire_t5 T5 VSS 5f
cwire_t6 T6 VSS 5f
cwire_t7 T7 VSS 5f

* estimated wire load, PD from the core's edge to the encoder
cwire_pd PD VSS 5f

.ends atrex
