Atrex power with a busy input at 50 MS/s

* ============================================================================
* power.sp        supply and reference power, busy input
* ============================================================================

* A full-scale sine just under half the sample rate makes the code jump
* across most of the range every cycle, so every latch and every encoder
* register toggles.

.param tclk=20n
.include ../spice/atrex.spice

* converter
xdut vdd 0 vin vrh vrl clk rst_n d2 d1 d0 atrex

* supplies and references
vdd  vdd  0 {vdd}
vrh  vrh  0 {vrh}
vrl  vrl  0 {vrl}
vdrv vdrv 0 {vdd}

* busy input from a 200 ohm source
vsig sig 0 sin(0.9 0.38 {0.47/tclk} 0 0 0)
rsig sig vin 200

* clock and reset drivers, powered apart from the converter
vclk clk_src 0 pulse(0 {vdd} {tclk} 100p 100p {tclk/2-100p} {tclk})
xclkbuf clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
vrst rst_src 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+100p} {vdd})
xrstbuf rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

* output loads
xload0 d0 0 0 vdrv vdrv dl0 sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vdrv vdrv dl1 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vdrv vdrv dl2 sky130_fd_sc_hd__inv_1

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
