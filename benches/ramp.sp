Atrex ramp at 50 MS/s

* ============================================================================
* ramp.sp        code error, missing codes and hold margin at 50 MS/s
* ============================================================================

.param tclk=20n conversions=64 vlow=0.5042 vhigh=1.3042
.include converter_rig.sp

* input ramp
vsig sig 0 pwl(0 {vlow} {2*tclk} {vlow} {(2+conversions)*tclk} {vhigh})

* The run follows tclk, so make rate can set another clock rate with --at.
.csparam tran_step={tclk/1000}
.csparam tran_stop={(conversions+3)*tclk}
.csparam tran_max={tclk/100}

.control
set num_threads=1
tran $&tran_step $&tran_stop 0 $&tran_max
linearize
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(rst_n) v(vin) v(d0) v(d1) v(d2) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.xencoder.clk_leaf1)
.endc

.end
