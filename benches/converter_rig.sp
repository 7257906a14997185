* ============================================================================
* converter_rig.sp        converter, supplies, drivers and loads
* ============================================================================

.include ../spice/atrex.spice

* converter
xdut vdd 0 vin vrh vrl clk rst_n pd d2 d1 d0 atrex

* supplies and references
vdd  vdd  0 {vdd}
vrh  vrh  0 {vrh}
vrl  vrl  0 {vrl}
vdrv vdrv 0 {vdd}

* 200 ohm source resistance, driven by each testbench
rsig sig vin 200

* clock, reset and power-down drivers
* The bench's own buffers run from vdrv, so their power is not the converter's.
vclk clk_src 0 pulse(0 {vdd} {tclk} 100p 100p {tclk/2-100p} {tclk})
xclkbuf clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
vrst rst_src 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+100p} {vdd})
xrstbuf rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

* PD stays low. A bench that drives PD replaces this pwl with alter.
vpd pd_src 0 pwl(0 0 1 0)
xpdbuf pd_src 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

* output loads
xload0 d0 0 0 vdrv vdrv dl0 sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vdrv vdrv dl1 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vdrv vdrv dl2 sky130_fd_sc_hd__inv_1
