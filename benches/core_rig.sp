* ============================================================================
* core_rig.sp        analog core, supplies, clock driver and loads
* ============================================================================

.include ../spice/atrex_core.spice

* analog core
xdut vdd 0 vin vrh vrl clk pd t7 t6 t5 t4 t3 t2 t1 atrex_core

* supplies and references
vdd  vdd  0 {vdd}
vrh  vrh  0 {vrh}
vrl  vrl  0 {vrl}
vdrv vdrv 0 {vdd}

* 200 ohm source resistance, driven by each testbench
rsig sig vin 200

* clock driver, its source set by each testbench
xclkbuf clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4

* power-down driver, held low; a testbench may alter its pwl
vpd pd_src 0 pwl(0 0 1u 0)
xpdbuf pd_src 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

* encoder input register as the load
xreg1 clk t1 vdrv 0 0 vdrv vdrv q1 sky130_fd_sc_hd__dfrtn_1
xreg2 clk t2 vdrv 0 0 vdrv vdrv q2 sky130_fd_sc_hd__dfrtn_1
xreg3 clk t3 vdrv 0 0 vdrv vdrv q3 sky130_fd_sc_hd__dfrtn_1
xreg4 clk t4 vdrv 0 0 vdrv vdrv q4 sky130_fd_sc_hd__dfrtn_1
xreg5 clk t5 vdrv 0 0 vdrv vdrv q5 sky130_fd_sc_hd__dfrtn_1
xreg6 clk t6 vdrv 0 0 vdrv vdrv q6 sky130_fd_sc_hd__dfrtn_1
xreg7 clk t7 vdrv 0 0 vdrv vdrv q7 sky130_fd_sc_hd__dfrtn_1
