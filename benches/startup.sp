bias start-up from zero current under fast and slow supply ramps

* ============================================================================
* startup.sp        bias start-up, fast and slow supply ramps
* ============================================================================

.param tramp  = 100n
.param vstart = 0

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsup  sup  0        dc {vdd} pwl(0 {vdd*vstart} {tramp} {vdd})
rsup  sup  vdd      10
vbias vdd  vdd_bias 0

xbias vdd_bias 0 vbn vbp pd atrex_bias

* power-down input through a kit buffer from the bench supply, high until
* trelease when pd_on is 1
.param pd_on    = 0
.param trelease = 500n
vdrv   vdrv   0 {vdd}
vpd    pd_src 0 pwl(0 {vdd*pd_on} {trelease} {vdd*pd_on} {trelease+100p} 0)
xpdbuf pd_src 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

* estimated wire load
cwn vbn 0 10f
cwp vbp 0 10f

* ----------------------------------------------------------------------------
* Tail loads
* ----------------------------------------------------------------------------

* N tails, drains held at 0.5 V
xtn1 dn1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtn2 dn2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtn3 dn3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtn4 dn4 vbn 0 0 sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
vtn1 dn1 0 0.5
vtn2 dn2 0 0.5
vtn3 dn3 0 0.5
vtn4 dn4 0 0.5

* P tails, drains held at VDD - 0.5 V
xtp1 dp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xtp2 dp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xtp3 dp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
vtp1 vdd dp1 0.5
vtp2 vdd dp2 0.5
vtp3 vdd dp3 0.5

* The nodeset puts the operating point in the conducting state. The ramps
* set guess to 0 before their runs, because under uic ngspice takes a
* nodeset as an initial condition.
.param guess = 1
.nodeset v(vbn)={0.6*guess} v(vbp)={(vdd-1.0)*guess}

.control
set num_threads=1
save vdd pd vbias#branch vtn1#branch vtn2#branch vtn3#branch vtn4#branch vtp1#branch vtp2#branch vtp3#branch

* ----------------------------------------------------------------------------
* Conducting state
* ----------------------------------------------------------------------------

op
let i_on_n_ua = -vtn1#branch * 1e6
let i_on_p_ua = -vtp1#branch * 1e6

* ----------------------------------------------------------------------------
* Ramps
* ----------------------------------------------------------------------------

* Both ramps start with every node at 0 V and run for 120 us. The settle
* time ends at the last sample outside the 5 % band, which errs late by at
* most one time step.
foreach ramp 100n 100u
  alterparam guess = 0
  alterparam tramp = $ramp
  reset
  tran 1n 120u 0 50n uic

  * supply at 90 %
  let last = length(time) - 1
  let t90  = vecmin(time + 1e3 * (v(vdd) lt 0.9 * v(vdd)[last]))

  * last time outside the band, every tail
  let t_outside = 0
  foreach meter vtn1 vtn2 vtn3 vtn4 vtp1 vtp2 vtp3
    let current   = abs({$meter}#branch)
    let outside   = abs(current - current[last]) gt 0.05 * current[last]
    let t_outside = max(t_outside, vecmax(time * outside))
  end

  * carried to the op plot as variables
  let settle  = max(t_outside - t90, 0) * 1e6
  let final_n = -vtn1#branch[last] * 1e6
  let final_p = -vtp1#branch[last] * 1e6
  let supply  = vbias#branch[last] * 1e6
  let run     = time[last] * 1e6
  set settle_$ramp  = $&settle
  set final_n_$ramp = $&final_n
  set final_p_$ramp = $&final_p
  set supply_$ramp  = $&supply
  set run_us        = $&run
end

* ----------------------------------------------------------------------------
* Power-down release
* ----------------------------------------------------------------------------

* The supply is up from the start and the operating point is taken with PD
* high, so the bias sits in its zero-current state until PD falls at 0.5 us.
* Gear integration, because the trapezoidal rule leaves the tail meters
* ringing after the release kicks their drain capacitance through the gates.
alterparam guess    = 0
alterparam vstart   = 1
alterparam tramp    = 1n
alterparam pd_on    = 1
reset
option method=gear
tran 0.5n 2.5u 0 5n

let last      = length(time) - 1
let t_fall    = vecmin(time + 1e3 * (v(pd) gt 0.5 * v(vdd)[last]))
let t_outside = 0
foreach meter vtn1 vtn2 vtn3 vtn4 vtp1 vtp2 vtp3
  let current   = abs({$meter}#branch)
  let outside   = abs(current - current[last]) gt 0.05 * current[last]
  let t_outside = max(t_outside, vecmax(time * outside))
end

* power-down figures from the 100 ns before the release
let held    = (time gt t_fall - 100n) and (time lt t_fall - 10n)
let samples = mean(held) * length(held)
let settle  = max(t_outside - t_fall, 0) * 1e6
let final_n = -vtn1#branch[last] * 1e6
let final_p = -vtp1#branch[last] * 1e6
let pd_n    = vecmax(abs(vtn1#branch) * held) * 1e6
let pd_p    = vecmax(abs(vtp1#branch) * held) * 1e6
let pd_bias = vecmax(abs(vbias#branch) * held) * 1e9
let run     = (time[last] - t_fall) * 1e6
set settle_release = $&settle
set final_n_pd     = $&final_n
set final_p_pd     = $&final_p
set pd_n           = $&pd_n
set pd_p           = $&pd_p
set pd_bias        = $&pd_bias
set pd_samples     = $&samples
set run_release_us = $&run

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

setplot op1
let settle_fast_us = $settle_100n
let settle_slow_us = $settle_100u
let i_tail_n_ua    = $final_n_100n
let i_tail_p_ua    = $final_p_100n
let i_slow_n_ua    = $final_n_100u
let i_slow_p_ua    = $final_p_100u
let bias_ua        = $supply_100u
let settle_release_us = $settle_release
let i_release_n_ua = $final_n_pd
let i_release_p_ua = $final_p_pd
let i_pd_n_ua      = $pd_n
let i_pd_p_ua      = $pd_p
let bias_pd_na     = $pd_bias
let pd_samples     = $pd_samples

* The conducting state must itself carry current, or a loop that never
* starts would match a zero-current operating point.
let on_ok    = (i_on_n_ua gt 5) and (i_on_p_ua gt 5)
let fast_ok  = (abs(i_tail_n_ua / i_on_n_ua - 1) lt 0.05) and (abs(i_tail_p_ua / i_on_p_ua - 1) lt 0.05)
let slow_ok  = (abs(i_slow_n_ua / i_on_n_ua - 1) lt 0.05) and (abs(i_slow_p_ua / i_on_p_ua - 1) lt 0.05)

* The release counts only if every tail was off in power-down, below 1 % of
* its conducting-state current, and then came back to that current.
let pd_off_ok  = (pd_samples gt 5) and (i_pd_n_ua lt 0.01 * i_on_n_ua) and (i_pd_p_ua lt 0.01 * i_on_p_ua)
let release_ok = pd_off_ok and (abs(i_release_n_ua / i_on_n_ua - 1) lt 0.05) and (abs(i_release_p_ua / i_on_p_ua - 1) lt 0.05)
let start_ok   = on_ok and fast_ok and slow_ok and release_ok

* a loop that never starts reports the whole run
let settle_us = start_ok * max(max(settle_fast_us, settle_slow_us), settle_release_us) + (1 - start_ok) * $run_us

print settle_us settle_fast_us settle_slow_us settle_release_us start_ok release_ok
print i_on_n_ua i_on_p_ua i_tail_n_ua i_tail_p_ua i_slow_n_ua i_slow_p_ua i_release_n_ua i_release_p_ua
print bias_ua i_pd_n_ua i_pd_p_ua bias_pd_na
.endc

.end
