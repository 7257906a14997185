Atrex ramp at 100 MS/s

* ============================================================================
* ramp_fast.sp        code error and hold margin at 100 MS/s
* ============================================================================

.param tclk=10n conversions=32 vlow=0.5042 vhigh=1.3042
.include converter_rig.sp

* input ramp
vsig sig 0 pwl(0 {vlow} {2*tclk} {vlow} {(2+conversions)*tclk} {vhigh})

.control
set num_threads=1
tran 20p 0.35u 0 200p
linearize
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(rst_n) v(vin) v(d0) v(d1) v(d2) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.xencoder.clk_leaf1)
.endc

.end
