Atrex power-down current and wake-up at 50 MS/s

* ============================================================================
* powerdown.sp        power-down current and one PD release
* ============================================================================

.param tclk=20n clock_start=300n pd_release=345n wake_run=37
.include converter_rig.sp

* VIN alternates between 0.55 V and 1.25 V, one level a conversion, and
* steps 2 ns after CLK falls. A 0.55 V sample catches a release before the
* bias has started (code 7 for 0), a 1.25 V sample a register still held.
vsig sig 0 pulse(0.55 1.25 {clock_start+tclk/2+2n} 1n 1n {tclk-1n} {2*tclk})

* CLK stays low until clock_start, and PD is high from the start until
* pd_release, halfway through a CLK high phase.
.csparam supply={vdd}
.csparam clock_first={clock_start}
.csparam clock_high={tclk/2-100p}
.csparam clock_period={tclk}
.csparam pd_fall={pd_release}
.csparam pd_low={pd_release+100p}
.csparam tran_stop={clock_start+wake_run*tclk}

.control
set num_threads=1
alter @vclk[pulse] = [ 0 $&supply $&clock_first 100p 100p $&clock_high $&clock_period ]
alter @vpd[pwl] = [ 0 $&supply $&pd_fall $&supply $&pd_low 0 ]

save v(clk) v(rst_n) v(pd) v(vin) v(d0) v(d1) v(d2) vdd#branch
tran 20p $&tran_stop 0 200p
linearize
let supply_current = -vdd#branch
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(clk) v(rst_n) v(pd) v(vin) v(d0) v(d1) v(d2) supply_current
.endc

.end
