Atrex sampling instant of the tap 1 P slice and the tap 7 N slice

* ============================================================================
* aperture.sp        CLK rising to the sampling instant, P and N slices
* ============================================================================

.include core_rig.sp

* input, a level or a ramp, set by the searches with alter
vsig sig 0 pulse(0.9 0.9 0 1n 1n 20n 40n)

* one clock edge, moved by the searches with alter
vclk clk_src 0 pulse(0 {vdd} 0.3n 100p 100p 10n 40n)

.control
set num_threads=1
save v(t1) v(t7) v(xdut.xarray.xslice1_qb) v(xdut.xarray.xslice7_qb) v(clk) v(xdut.ckb) v(vrl) v(vrh) v(vdd)
op
let low_level = v(vrl)
let high_level = v(vrh)
let supply_level = v(vdd)
setplot const
let low_ref = op1.low_level
let lsb = (op1.high_level - low_ref) / 8
let supply = op1.supply_level
let half_supply = supply / 2
set half = "$&half_supply"

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------

* Ramps run at 63 mV/ns, the slope of a full-scale 25 MHz sine at
* mid-scale, from rest to one LSB past the threshold.
let slope = 0.063e9

* Each threshold search brackets its tap by +-16 mV in 9 halvings, to
* 62.5 uV, which is 1 ps of ramp. Each instant search brackets 3 ns in 10
* halvings, to 2.9 ps, from 1.2 ns before CLK rising at the core.
let level_window = 0.016
let level_halvings = 9
let time_window = 3e-9
let time_halvings = 10

* Every search reads its slice 6 ns after the source edge, which leaves
* the extracted P slice at ss_cold more than 2 ns past its 1 mV decision.
* A read is taken only if T and the slice's QB (its flat name in the
* extraction) stand at opposite levels, else search_ok is cleared, so an
* undecided latch never reads as low. An instant search fires its source
* edge 1 ns after the ramp's start for the earliest crossing in its
* bracket, so every ramp starts from rest.
let level_edge = 0.3e-9
let read_after = 6e-9
let settled_swing = 0.6 * supply

* Searches: tap, rising (1) or falling (0), and the ramp's start, one LSB
* from the threshold (0) or at the far reference (1). The last two are the
* full-scale ramps, which a control block before this file can drop by
* setting aperture_full = 0.
let search_tap = vector(6)
let search_rising = 0 * vector(6)
let search_full = 0 * vector(6)
let search_tap[0] = 1
let search_tap[1] = 1
let search_tap[2] = 7
let search_tap[3] = 7
let search_tap[4] = 1
let search_tap[5] = 7
let search_rising[0] = 1
let search_rising[2] = 1
let search_rising[5] = 1
let search_full[4] = 1
let search_full[5] = 1
let searches = 6
if $?aperture_full
  if $aperture_full = 0
    let searches = 4
  end
end

* results; a search that ends at its bracket's edge, a clock edge outside
* its place, or a latch that has not decided clears search_ok
let threshold = vector(2)
let delay = vector(6)
let search_ok = 1

* ----------------------------------------------------------------------------
* Static thresholds
* ----------------------------------------------------------------------------

let edge = level_edge
alter @vclk[pulse] = [ 0 $&supply $&edge 100p 100p 10n 40n ]
let stop = level_edge + read_after

let slice = 0
foreach tap 1 7
  let ideal = low_ref + $tap * lsb
  let below = ideal - level_window
  let above = ideal + level_window
  let count = 0
  while count < level_halvings
    let middle = (below + above) / 2
    alter @vsig[pulse] = [ $&middle $&middle 0 1n 1n 20n 40n ]
    tran 100p $&stop
    let decision = v(t$tap)[length(time) - 1]
    if $tap > 4
      let opposite = v(xdut.xarray.xslice7_qb)[length(time) - 1]
    else
      let opposite = v(xdut.xarray.xslice1_qb)[length(time) - 1]
    end
    set high = 0
    if decision > half_supply
      set high = 1
    end
    set settled = 0
    if abs(decision - opposite) > settled_swing
      set settled = 1
    end
    setplot const
    if $settled < 1
      let search_ok = 0
    end
    if $high > 0
      let above = middle
    else
      let below = middle
    end
    let count = count + 1
  end
  let threshold[slice] = (below + above) / 2
  let step = 2 * level_window / 2^level_halvings
  if abs(threshold[slice] - ideal) > level_window - 1.5 * step
    let search_ok = 0
  end
  let slice = slice + 1
end

* ----------------------------------------------------------------------------
* Sampling instants
* ----------------------------------------------------------------------------

* A rising ramp that crosses before the sampling instant reads high, a
* falling one low. The crossing is bisected against the source edge and
* taken against CLK rising at the core, measured in the same runs.
let search = 0
while search < searches
  let tap = search_tap[search]
  let slice = 0
  if tap > 4
    let slice = 1
  end
  let level = threshold[slice]
  let rising = search_rising[search]
  let sign = 2 * rising - 1
  let before = lsb
  if search_full[search] > 0
    let before = level - low_ref
    if rising < 1
      let before = low_ref + 8 * lsb - level
    end
  end
  let history = before / slope
  let span = (before + lsb) / slope
  let first = level - sign * before
  let last = level + sign * lsb

  let edge = history + 1e-9
  alter @vclk[pulse] = [ 0 $&supply $&edge 100p 100p 10n 40n ]
  let stop = edge + read_after

  let early = history
  let late = history + time_window
  let count = 0
  while count < time_halvings
    let cross = (early + late) / 2
    let start = cross - history
    alter @vsig[pulse] = [ $&first $&last $&start $&span 1n 20n 40n ]
    tran 100p $&stop
    let decision = v(t$&tap)[length(time) - 1]
    if tap > 4
      let opposite = v(xdut.xarray.xslice7_qb)[length(time) - 1]
    else
      let opposite = v(xdut.xarray.xslice1_qb)[length(time) - 1]
    end
    set high = 0
    if decision > half_supply
      set high = 1
    end
    set settled = 0
    if abs(decision - opposite) > settled_swing
      set settled = 1
    end
    meas tran clock_time when v(clk)=$half rise=1
    set clock_value = "$&clock_time"
    setplot const
    let rise_at = $clock_value
    if $settled < 1
      let search_ok = 0
    end
    if abs($high - rising) < 0.5
      let early = cross
    else
      let late = cross
    end
    let count = count + 1
  end

  let delay[search] = (early + late) / 2 - rise_at
  let step = time_window / 2^time_halvings
  if early < history + 1.5 * step
    let search_ok = 0
  end
  if late > history + time_window - 1.5 * step
    let search_ok = 0
  end
  if rise_at < edge
    let search_ok = 0
  end
  if rise_at > edge + 1e-9
    let search_ok = 0
  end
  let search = search + 1
end

* ----------------------------------------------------------------------------
* Reset window at 100 MS/s
* ----------------------------------------------------------------------------

* One period at 100 MS/s gives the clock generator's firing and reset
* delays at the array's CKB port. The P preamp must settle between the reset
* edge and the P slice's next sampling instant, so the window is 5 ns less
* the longer of the two delays, plus the earlier P sampling delay.
let edge = level_edge
alter @vclk[pulse] = [ 0 $&supply $&edge 100p 100p 4.9n 40n ]
alter @vsig[pulse] = [ 0.9 0.9 0 1n 1n 20n 40n ]
let stop = edge + 8e-9
tran 100p $&stop
meas tran clock_rise when v(clk)=$half rise=1
meas tran clock_fall when v(clk)=$half fall=1
meas tran fire_at when v(xdut.ckb)=$half fall=1
meas tran reset_at when v(xdut.ckb)=$half rise=1
let fire_delay = fire_at - clock_rise
let reset_delay = reset_at - clock_fall
set fire_value = "$&fire_delay"
set reset_value = "$&reset_delay"
setplot const
let fire_delay_ns = $fire_value * 1e9
let reset_delay_ns = $reset_value * 1e9

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The model samples at the mean of the two directions, and skew_ns is the
* worse direction's skew.
let threshold_p_mv = (threshold[0] - low_ref - lsb) * 1e3
let threshold_n_mv = (threshold[1] - low_ref - 7 * lsb) * 1e3
let delay_p_rise_ns = delay[0] * 1e9
let delay_p_fall_ns = delay[1] * 1e9
let delay_n_rise_ns = delay[2] * 1e9
let delay_n_fall_ns = delay[3] * 1e9
let delay_p_ns = (delay_p_rise_ns + delay_p_fall_ns) / 2
let delay_n_ns = (delay_n_rise_ns + delay_n_fall_ns) / 2
let skew_rise_ns = delay_p_rise_ns - delay_n_rise_ns
let skew_fall_ns = delay_p_fall_ns - delay_n_fall_ns
let skew_ns = skew_rise_ns
if abs(skew_fall_ns) > abs(skew_rise_ns)
  let skew_ns = skew_fall_ns
end

print threshold_p_mv threshold_n_mv
print delay_p_rise_ns delay_p_fall_ns delay_n_rise_ns delay_n_fall_ns
if searches > 4
  let delay_p_full_ns = delay[4] * 1e9
  let delay_n_full_ns = delay[5] * 1e9
  print delay_p_full_ns delay_n_full_ns
end
print delay_p_ns delay_n_ns skew_rise_ns skew_fall_ns skew_ns search_ok

let clock_delay_ns = fire_delay_ns
if reset_delay_ns > clock_delay_ns
  let clock_delay_ns = reset_delay_ns
end
let sampling_p_ns = delay_p_rise_ns
if delay_p_fall_ns < sampling_p_ns
  let sampling_p_ns = delay_p_fall_ns
end
let p_return_limit_ns = 5 - clock_delay_ns + sampling_p_ns
print fire_delay_ns reset_delay_ns p_return_limit_ns
.endc

.end
