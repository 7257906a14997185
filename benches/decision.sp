Atrex slice decision time at 1 mV and 0.1 mV

* ============================================================================
* decision.sp        latch clock edge to Q, P and N slices
* ============================================================================

* The drawn array is timed, so the decisions carry its wiring. Kit buffers
* drive CK and CKB straight into its ports, and every T drives the
* encoder's input flip-flop. The slices at tap 1 and tap 7, whose pairs
* have the least headroom, are timed. VIN is set from the tap's own
* operating point, so the offsets below are the differential input of the
* timed slice.
*
* QB of each timed slice is probed by its flat name in the extraction
* (xslice1_qb), so this deck needs the extracted array.
*
* A decision whose Q edge is not found, or lies before its clock edge,
* reads 1e9 ns.

* ----------------------------------------------------------------------------
* Supplies, array and bias
* ----------------------------------------------------------------------------

.include ../spice/atrex_array.spice

vdd  VDD  0 {vdd}
vrh  VRH  0 {vrh}
vrl  VRL  0 {vrl}
vdrv VDRV 0 {vdd}

xarray VDD 0 VIN VRH VRL CK CKB VBN VBP Q7 Q6 Q5 Q4 Q3 Q2 Q1 atrex_array
xbias  VDD 0 VBN VBP 0 atrex_bias

* ----------------------------------------------------------------------------
* Input and clocks
* ----------------------------------------------------------------------------

* level set by alter
vsig SIG 0 dc 0.6
rsig SIG VIN 200

* one firing edge at 2 ns, through kit buffers
vckin  CKIN  0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
vckbin CKBIN 0 pulse({vdd} 0 2n 100p 100p 10n 20n)
xckbuf  CKIN  0 0 VDRV VDRV CK  sky130_fd_sc_hd__clkbuf_4
xckbbuf CKBIN 0 0 VDRV VDRV CKB sky130_fd_sc_hd__clkbuf_4

* port wires, as in the core
cwire_vin VIN 0 5f
cwire_ck  CK  0 5f
cwire_ckb CKB 0 5f
cwire_vbn VBN 0 5f
cwire_vbp VBP 0 5f

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* input register, clock held so that it never captures
xreg1 VDRV Q1 VDRV 0 0 VDRV VDRV R1 sky130_fd_sc_hd__dfrtn_1
xreg2 VDRV Q2 VDRV 0 0 VDRV VDRV R2 sky130_fd_sc_hd__dfrtn_1
xreg3 VDRV Q3 VDRV 0 0 VDRV VDRV R3 sky130_fd_sc_hd__dfrtn_1
xreg4 VDRV Q4 VDRV 0 0 VDRV VDRV R4 sky130_fd_sc_hd__dfrtn_1
xreg5 VDRV Q5 VDRV 0 0 VDRV VDRV R5 sky130_fd_sc_hd__dfrtn_1
xreg6 VDRV Q6 VDRV 0 0 VDRV VDRV R6 sky130_fd_sc_hd__dfrtn_1
xreg7 VDRV Q7 VDRV 0 0 VDRV VDRV R7 sky130_fd_sc_hd__dfrtn_1

.control
set num_threads=1
save v(vdd) v(ck) v(ckb) v(q1) v(q7) v(xarray.xslice1_qb) v(xarray.xslice7_qb)
+ v(xarray.tap1) v(xarray.tap7)

op
let tap_low = v(xarray.tap1)
let tap_high = v(xarray.tap7)
let half_supply = v(vdd) / 2
setplot const
let tap_low = op1.tap_low
let tap_high = op1.tap_high
let half_supply = op1.half_supply
set half = "$&half_supply"
let p_delay = vector(4)
let n_delay = vector(4)

* ----------------------------------------------------------------------------
* P slice at tap 1, fires on CK rising
* ----------------------------------------------------------------------------

* VIN above the tap turns Q high, VIN below turns the unloaded QB high.
* Only the 1 mV Q edge carries the row. The QB edges and the 0.1 mV edges
* are measured under their own name, which may fail, because the drawn
* slices carry a systematic offset of about 1.5 mV (array bench), so the
* slice may decide the other way.
let index = 0
foreach offset 1e-3 -1e-3 1e-4 -1e-4
  let level = tap_low + $offset
  alter vsig dc = $&level
  tran 5p 8n 0 10p
  let t_clock = 1
  let t_edge = 1
  let t_edge_fine = 1
  meas tran t_clock when v(ck)=$half rise=1
  if abs($offset) > 5e-4 and $offset > 0
    meas tran t_edge when v(q1)=$half rise=1
  else
    if $offset > 0
      meas tran t_edge_fine when v(q1)=$half rise=1
    else
      meas tran t_edge_fine when v(xarray.xslice1_qb)=$half rise=1
    end
    let t_edge = t_edge_fine
  end
  let delay = 1
  if t_edge > t_clock
    let delay = t_edge - t_clock
  end
  if t_clock >= 1
    let delay = 1
  end
  set delay_value = "$&delay"
  setplot const
  let p_delay[index] = $delay_value
  let index = index + 1
end

* ----------------------------------------------------------------------------
* N slice at tap 7, fires on CKB falling
* ----------------------------------------------------------------------------

* VIN below the tap turns Q low, VIN above turns the unloaded QB low.
* The edges are measured as for the P slice.
let index = 0
foreach offset -1e-3 1e-3 -1e-4 1e-4
  let level = tap_high + $offset
  alter vsig dc = $&level
  tran 5p 8n 0 10p
  let t_clock = 1
  let t_edge = 1
  let t_edge_fine = 1
  meas tran t_clock when v(ckb)=$half fall=1
  if abs($offset) > 5e-4 and $offset < 0
    meas tran t_edge when v(q7)=$half fall=1
  else
    if $offset < 0
      meas tran t_edge_fine when v(q7)=$half fall=1
    else
      meas tran t_edge_fine when v(xarray.xslice7_qb)=$half fall=1
    end
    let t_edge = t_edge_fine
  end
  let delay = 1
  if t_edge > t_clock
    let delay = t_edge - t_clock
  end
  if t_clock >= 1
    let delay = 1
  end
  set delay_value = "$&delay"
  setplot const
  let n_delay[index] = $delay_value
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* Q edges for the row, QB edges for the other sign
let decision_p_1mv_ns = p_delay[0] * 1e9
let decision_n_1mv_ns = n_delay[0] * 1e9
let decision_p_100uv_ns = p_delay[2] * 1e9
let decision_n_100uv_ns = n_delay[2] * 1e9
let decision_p_1mv_below_ns = p_delay[1] * 1e9
let decision_n_1mv_above_ns = n_delay[1] * 1e9
let decision_p_100uv_below_ns = p_delay[3] * 1e9
let decision_n_100uv_above_ns = n_delay[3] * 1e9
let decision_1mv_ns = decision_p_1mv_ns
if decision_n_1mv_ns > decision_1mv_ns
  let decision_1mv_ns = decision_n_1mv_ns
end
print decision_1mv_ns decision_p_1mv_ns decision_n_1mv_ns decision_p_100uv_ns decision_n_100uv_ns
print decision_p_1mv_below_ns decision_n_1mv_above_ns decision_p_100uv_below_ns decision_n_100uv_above_ns
.endc

.end
