* ============================================================================
* rig.sp        a rig whose cells file holds a supplied block
* ============================================================================

.include cells/blocks.spice

xdut vdd 0 vin vrh vrl clk t7 t6 t5 t4 t3 t2 t1 test_core
xbuf clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
