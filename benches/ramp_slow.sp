Atrex slow ramp at 50 MS/s

* ============================================================================
* ramp_slow.sp        code density of a slow ramp
* ============================================================================

.param tclk=20n conversions=150 vlow=0.5 vhigh=1.3

* 150 conversions give 18.75 samples a code in steps of 5.33 mV. A ramp
* that starts on a clock edge puts conversion 77 exactly on tap 4, so it
* starts 0.4 of a period later, and every sample then lies at least 0.5 mV
* from a tap for sampling delays up to 1.1 ns.
.include converter_rig.sp

* input ramp
vsig sig 0 pwl(0 {vlow} {2.4*tclk} {vlow} {(2.4+conversions)*tclk} {vhigh})

.control
set num_threads=1
tran 100p 3.04u 0 200p
linearize
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(rst_n) v(vin) v(d0) v(d1) v(d2)
.endc

.end
