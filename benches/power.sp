Atrex power with a busy input at 50 MS/s

* ============================================================================
* power.sp        supply and reference power, busy input
* ============================================================================

* A full-scale sine just under half the sample rate makes the code jump
* across most of the range every cycle, so every latch and every encoder
* register toggles.

.param tclk=20n
.include converter_rig.sp

* busy input
vsig sig 0 sin(0.9 0.38 {0.47/tclk} 0 0 0)

.control
set num_threads=1
tran 20p 280n

* ten cycles after four of settling
let supply_power = -v(vdd) * i(vdd)
let high_power = -v(vrh) * i(vrh)
let low_power = -v(vrl) * i(vrl)
meas tran power_vdd avg supply_power from=80n to=280n
meas tran power_vrh avg high_power from=80n to=280n
meas tran power_vrl avg low_power from=80n to=280n

let total_mw = (power_vdd + power_vrh + power_vrl) * 1e3
let vdd_mw = power_vdd * 1e3
let ladder_mw = (power_vrh + power_vrl) * 1e3
print total_mw vdd_mw ladder_mw
.endc

.end
