Atrex slice decision time at 1 mV and 0.1 mV

* ============================================================================
* decision.sp        latch clock edge to Q, P and N slices
* ============================================================================

* The drawn array is timed, so the decisions carry its wiring. A kit
* buffer drives CKB straight into its port, and every T drives the
* encoder's input flip-flop. The slices at tap 1 and tap 7, whose pairs
* have the least headroom, are timed. VIN is set from the tap's own
* operating point, so the offsets below are the differential input of the
* timed slice. Every latch fires on CKB falling and rests with Q high.
*
* QB of each timed slice and the P preamp nodes of slice 1 are probed by
* their flat names in the extraction (xslice1_qb, xslice1_din), so this
* deck needs the extracted array.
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

xarray VDD 0 VIN VRH VRL CKB VBN VBP Q7 Q6 Q5 Q4 Q3 Q2 Q1 atrex_array
xbias  VDD 0 VBN VBP atrex_bias

* ----------------------------------------------------------------------------
* Input and clocks
* ----------------------------------------------------------------------------

* level set by alter
vsig SIG 0 dc 0.6
rsig SIG VIN 200

* One firing edge at 2 ns and the reset edge 5 ns later, as at 100 MS/s,
* through a kit buffer
vckbin CKBIN 0 pulse({vdd} 0 2n 100p 100p 4.9n 20n)
xckbbuf CKBIN 0 0 VDRV VDRV CKB sky130_fd_sc_hd__clkbuf_4

* port wires, as in the core
cwire_vin VIN 0 5f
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

* ----------------------------------------------------------------------------
* Replica of the tap 1 preamp pair
* ----------------------------------------------------------------------------

* Extracted devices can't be probed, so VDSAT comes from a whole slice
* instance whose pair terminals copy the extracted slice 1 nodes. Its own
* preamp tail and latch are off.
evin  RVIN  0 VIN 0 1
evref RVREF 0 xarray.tap1 0 1
xrep1 RVIN RVREF VDD VDD RQ1 VDD 0 atrex_slice_p
ecsp  xrep1.csp  0 xarray.xslice1_csp  0 1
edin  xrep1.din  0 xarray.xslice1_din  0 1
edref xrep1.dref 0 xarray.xslice1_dref 0 1

.control
set num_threads=1
save v(vdd) v(ckb) v(q1) v(q7) v(xarray.xslice1_qb) v(xarray.xslice7_qb)
+ v(xarray.tap1) v(xarray.tap7) v(vin) v(xarray.xslice1_csp) v(xarray.xslice1_din)
+ v(xarray.xslice1_dref) @m.xrep1.xpin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrep1.xpref.msky130_fd_pr__pfet_01v8_lvt[vdsat]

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
let p_margin = vector(4)
let p_return = vector(4)

* ----------------------------------------------------------------------------
* P slice at tap 1, fires on CKB falling
* ----------------------------------------------------------------------------

* VIN below the tap turns Q low, VIN above turns the unloaded QB low.
* Only the 1 mV Q edge carries the row. The QB edges and the 0.1 mV edges
* are measured under their own name, which may fail, because the drawn
* slices carry a systematic offset of about 1.5 mV (array bench), so the
* slice may decide the other way.
*
* Each run also gives the tap 1 pair's least VSD - VDSAT from the firing
* edge to the decision, which covers the end of the integration, where the
* latch's tail node has risen and lifted DIN and DREF most. And it gives
* the time from the reset edge (CKB rising) until DIN and DREF are back
* within 1 mV of their levels before the firing edge; 1e9 ns if they are
* not back by the end of the run, 13 ns after the reset edge.
let index = 0
foreach offset -1e-3 1e-3 -1e-4 1e-4
  let level = tap_low + $offset
  alter vsig dc = $&level
  tran 5p 20n 0 10p
  let t_clock = 1
  let t_reset = 1
  let t_edge = 1
  let t_edge_fine = 1
  meas tran t_clock when v(ckb)=$half fall=1
  meas tran t_reset when v(ckb)=$half rise=1
  if abs($offset) > 5e-4 and $offset < 0
    meas tran t_edge when v(q1)=$half fall=1
  else
    if $offset < 0
      meas tran t_edge_fine when v(q1)=$half fall=1
    else
      meas tran t_edge_fine when v(xarray.xslice1_qb)=$half fall=1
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

  * pair margin over the integration, the worse device of the pair
  let margin_in = v(xarray.xslice1_csp) - v(xarray.xslice1_din) - abs(@m.xrep1.xpin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_ref = v(xarray.xslice1_csp) - v(xarray.xslice1_dref) - abs(@m.xrep1.xpref.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let window_end = t_edge
  if delay >= 1
    let window_end = time[length(time) - 1]
  end
  let in_window = (time ge t_clock) and (time le window_end)
  let margin = vecmin(margin_in * in_window + 10 * (1 - in_window))
  if vecmin(margin_ref * in_window + 10 * (1 - in_window)) < margin
    let margin = vecmin(margin_ref * in_window + 10 * (1 - in_window))
  end

  * Return after the reset edge. The rest levels are those of the operating
  * point, since the tail node starts to kick DIN and DREF up before CKB
  * reaches half the supply.
  let rest_din = v(xarray.xslice1_din)[0]
  let rest_dref = v(xarray.xslice1_dref)[0]
  let away = (abs(v(xarray.xslice1_din) - rest_din) gt 1e-3) or (abs(v(xarray.xslice1_dref) - rest_dref) gt 1e-3)
  let after_reset = time gt t_reset
  let last_away = vecmax(time * away * after_reset)
  let back = 1
  if last_away > t_reset
    let back = last_away - t_reset
  end
  if last_away = 0
    let back = 0
  end
  if away[length(time) - 1] > 0
    let back = 1
  end
  if t_reset >= 1
    let back = 1
  end

  set delay_value = "$&delay"
  set margin_value = "$&margin"
  set back_value = "$&back"
  setplot const
  let p_delay[index] = $delay_value
  let p_margin[index] = $margin_value
  let p_return[index] = $back_value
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
let decision_p_1mv_above_ns = p_delay[1] * 1e9
let decision_n_1mv_above_ns = n_delay[1] * 1e9
let decision_p_100uv_above_ns = p_delay[3] * 1e9
let decision_n_100uv_above_ns = n_delay[3] * 1e9
let decision_1mv_ns = decision_p_1mv_ns
if decision_n_1mv_ns > decision_1mv_ns
  let decision_1mv_ns = decision_n_1mv_ns
end
print decision_1mv_ns decision_p_1mv_ns decision_n_1mv_ns decision_p_100uv_ns decision_n_100uv_ns
print decision_p_1mv_above_ns decision_n_1mv_above_ns decision_p_100uv_above_ns decision_n_100uv_above_ns

* tap 1 pair margin and P output return, worst of the four P runs
let latch_pair_margin_t1_mv = vecmin(p_margin) * 1e3
let p_return_ns = vecmax(p_return) * 1e9
print latch_pair_margin_t1_mv p_return_ns
.endc

.end
