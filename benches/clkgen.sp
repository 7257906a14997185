Atrex latch clock delay, skew and edges inside the core

* ============================================================================
* clkgen.sp        t_ck, CK to CKB skew and edge times
* ============================================================================

.include core_rig.sp

* input between taps 4 and 5
vsig sig 0 dc 0.95

* two clock cycles at 50 MHz
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)

.control
set num_threads=1
tran 2p 42n 0 20p

* second cycle, edges at half the supply
let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran clk_rise when v(clk)=half rise=2
meas tran clk_fall when v(clk)=half fall=2
meas tran ck_rise  when v(xdut.ck)=half rise=2
meas tran ck_fall  when v(xdut.ck)=half fall=2
meas tran ckb_fall when v(xdut.ckb)=half fall=2
meas tran ckb_rise when v(xdut.ckb)=half rise=2

* 10 to 90 % edges
meas tran ck_rise_low   when v(xdut.ck)=low   rise=2
meas tran ck_rise_high  when v(xdut.ck)=high  rise=2
meas tran ck_fall_high  when v(xdut.ck)=high  fall=2
meas tran ck_fall_low   when v(xdut.ck)=low   fall=2
meas tran ckb_fall_high when v(xdut.ckb)=high fall=2
meas tran ckb_fall_low  when v(xdut.ckb)=low  fall=2
meas tran ckb_rise_low  when v(xdut.ckb)=low  rise=2
meas tran ckb_rise_high when v(xdut.ckb)=high rise=2

* Every edge must lie in its own half cycle, or a measure found the wrong one.
let clock_ok = (clk_rise gt 20n) and (clk_fall gt clk_rise) and (ck_rise gt clk_rise) and (ck_rise lt clk_fall)
let clock_ok = clock_ok and (ckb_fall gt clk_rise) and (ckb_fall lt clk_fall) and (ck_fall gt clk_fall) and (ckb_rise gt clk_fall)
let clock_ok = clock_ok and (ck_rise_low gt clk_rise) and (ckb_fall_high gt clk_rise) and (ck_fall_high gt clk_fall) and (ckb_rise_low gt clk_fall)

let t_ck_ns = (ck_rise - clk_rise) * 1e9
let t_ckb_ns = (ckb_fall - clk_rise) * 1e9
let t_ck_reset_ns = (ck_fall - clk_fall) * 1e9
let skew_fire_ps = (ckb_fall - ck_rise) * 1e12
let skew_reset_ps = (ckb_rise - ck_fall) * 1e12
let edge_ps = (ck_rise_high - ck_rise_low) * 1e12
let edge_ps = max(edge_ps, (ck_fall_low - ck_fall_high) * 1e12)
let edge_ps = max(edge_ps, (ckb_fall_low - ckb_fall_high) * 1e12)
let edge_ps = max(edge_ps, (ckb_rise_high - ckb_rise_low) * 1e12)
let t_fire_ns = min(t_ck_ns, t_ckb_ns)
print t_fire_ns t_ck_ns t_ckb_ns t_ck_reset_ns skew_fire_ps skew_reset_ps edge_ps clock_ok
.endc

.end
