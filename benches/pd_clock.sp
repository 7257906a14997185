Atrex latch clocks held by PD in every phase of CLK

* ============================================================================
* pd_clock.sp        CK and CKB held and released by PD
* ============================================================================

.include core_rig.sp

* input between taps 4 and 5
vsig sig 0 dc 0.95

* 50 MHz, rising at 1 ns + k 20 ns; held low in the leakage run
.param clk_on = 1
vclk clk_src 0 pulse(0 {vdd*clk_on} 1n 100p 100p 9.9n 20n)

* ----------------------------------------------------------------------------
* Metered clock generator copy
* ----------------------------------------------------------------------------

* A second clock generator with its own buffers and supply meter gives the
* block's own power-down current, since the core's supply also feeds the
* array and the bias. Its outputs carry only the wire estimates, which draw
* no current once CK and CKB rest.
vclkm   vdd     vdd_clk 0
xclkbm  clk_src 0 0 vdrv vdrv clkm sky130_fd_sc_hd__clkbuf_4
xpdbm   pd_src  0 0 vdrv vdrv pdm  sky130_fd_sc_hd__buf_2
xclkm   clkm pdm ckm ckbm vdd_clk 0 atrex_clkgen
cckm    ckm  0 5f
cckbm   ckbm 0 5f

.control
set num_threads=1
save clk pd xdut.ck xdut.ckb vdd#branch vclkm#branch

* ----------------------------------------------------------------------------
* PD in each phase
* ----------------------------------------------------------------------------

* Four slots of three CLK periods from 21 ns. PD rises 1 ns after CLK
* rising, just as CK fires, 1 ns before and 1 ns after CLK falling, and 1 ns
* before CLK rises again. It falls 35 ns into every slot, so each hold
* spans a CLK rising edge and each release is followed by a full cycle.
let supply = @vdd[dc]
alter @vpd[pwl] = [ 0 0 22n 0 22.1n $&supply 56n $&supply 56.1n 0 90n 0 90.1n $&supply 116n $&supply 116.1n 0 152n 0 152.1n $&supply 176n $&supply 176.1n 0 220n 0 220.1n $&supply 236n $&supply 236.1n 0 ]
tran 5p 261n 0 50p

let period = 20n
let half   = supply / 2
let low    = 0.1 * supply
let high   = 0.9 * supply
let rest   = (v(xdut.ck) lt low) and (v(xdut.ckb) gt high)
let fired  = (v(xdut.ck) gt high) and (v(xdut.ckb) lt low)

* Per slot, PD's edges at the core pin, the last moment in PD with either
* clock away from its reset level, and a firing after the release with both
* clocks at rest again in the slot's last 2 ns. The clocks must also rest
* from the CLK rising edge inside the hold until PD falls, because a firing
* there would show as a short settle time when PD rose late in the cycle.
let pd_ok       = 1
let pd_settle   = vector(4)
let pd_restart  = vector(4)
foreach slot 0 1 2 3
  let start     = 21n + $slot * 3 * period
  let finish    = start + 3 * period
  let in_slot   = (time gt start) and (time lt finish)
  let t_rise    = vecmin(time + 1 * (1 - in_slot * (v(pd) gt half)))
  let after     = in_slot and (time gt t_rise + 1n)
  let t_fall    = vecmin(time + 1 * (1 - after * (v(pd) lt half)))
  let held      = (time ge t_rise) and (time le t_fall)
  let t_away    = vecmax(time * held * (1 - rest))
  let spanned   = (time ge start + period) and (time le t_fall)
  let kept      = vecmin(rest + (1 - spanned))
  let released  = (time gt t_fall) and (time lt finish)
  let t_fired   = vecmin(time + 1 * (1 - released * fired))
  let tail      = (time gt finish - 2n) and (time lt finish)
  let settled   = vecmin(rest + (1 - tail))
  let found     = (t_rise lt start + period) and (t_fall gt start + period + 10n) and (t_fall lt finish - period)
  let pd_settle[$slot]  = max(t_away - t_rise, 0) * 1e9
  let pd_restart[$slot] = (t_fired lt finish) * (t_fired - t_fall) * 1e9
  let slot_ok   = found and (pd_settle[$slot] lt period * 1e9) and kept and (t_fired lt finish) and settled
  let pd_ok     = pd_ok and slot_ok
end

* carried to the leakage run as variables
let worst_settle  = vecmax(pd_settle)
let worst_restart = vecmax(pd_restart)
let settle_0      = pd_settle[0]
let settle_1      = pd_settle[1]
let settle_2      = pd_settle[2]
let settle_3      = pd_settle[3]
set pd_ok         = $&pd_ok
set worst_settle  = $&worst_settle
set worst_restart = $&worst_restart
set settle_0      = $&settle_0
set settle_1      = $&settle_1
set settle_2      = $&settle_2
set settle_3      = $&settle_3

* ----------------------------------------------------------------------------
* Power-down current
* ----------------------------------------------------------------------------

* CLK held low and PD high from the operating point on, currents taken
* from the last 10 ns of a 20 ns transient
alterparam clk_on = 0
reset
alter @vpd[pwl] = [ 0 $&supply 1u $&supply ]
tran 20p 20n 0 1n
let late         = time gt 10n
let clkgen_pd_na = mean(vclkm#branch * late) / mean(late) * 1e9
let core_pd_ua   = -mean((vdd#branch + vclkm#branch) * late) / mean(late) * 1e6

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let pd_clock_ok            = $pd_ok
let pd_settle_ns           = $worst_settle
let pd_restart_ns          = $worst_restart
let pd_settle_fire_high_ns = $settle_0
let pd_settle_late_high_ns = $settle_1
let pd_settle_reset_low_ns = $settle_2
let pd_settle_late_low_ns  = $settle_3
print pd_clock_ok pd_settle_ns pd_restart_ns
print pd_settle_fire_high_ns pd_settle_late_high_ns pd_settle_reset_low_ns pd_settle_late_low_ns
print clkgen_pd_na core_pd_ua
.endc

.end
