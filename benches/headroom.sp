Atrex tail and pair headroom with VIN at each tap

* ============================================================================
* headroom.sp        tail and input pair margins from node voltages
* ============================================================================

* Extracted devices are renumbered, so the slices' own devices are never
* probed. Each margin is a node voltage difference less the VDSAT of a
* replica in this deck. Every replica is a whole slice instance, so its
* devices keep the slice netlist's sizes, and controlled sources copy the
* bias, tail and drain voltages of the slice it stands for onto its own
* nodes. The copied nodes carry the extraction's flat names (xslice1_csp
* for xslice1.csp), because the array is always simulated extracted here.

* The slice subcircuits come in with the core's schematic files, which
* stay in the deck when the array itself is extracted.
.include core_rig.sp

* input, swept over the taps; AC drive for the VIN load
vsig sig 0 dc 0.9 ac 1

* clock held low, so every latch sits in reset
vclk clk_src 0 dc 0

* ----------------------------------------------------------------------------
* Replica slices
* ----------------------------------------------------------------------------

evbp  rvbp 0 xdut.vbp 0 1
evbn  rvbn 0 xdut.vbn 0 1
evin  rvin 0 vin 0 1

* replica latches in reset, as in the core
xrep1 rvin rvin vdd rvbp rq1 vdd 0 atrex_slice_p
xrep2 rvin rvin vdd rvbp rq2 vdd 0 atrex_slice_p
xrep3 rvin rvin vdd rvbp rq3 vdd 0 atrex_slice_p
xrep4 rvin rvin vdd rvbn rq4 vdd 0 atrex_slice_n
xrep5 rvin rvin vdd rvbn rq5 vdd 0 atrex_slice_n
xrep6 rvin rvin vdd rvbn rq6 vdd 0 atrex_slice_n
xrep7 rvin rvin vdd rvbn rq7 vdd 0 atrex_slice_n

* tail nodes
ecs1  xrep1.csp 0 xdut.xarray.xslice1_csp 0 1
ecs2  xrep2.csp 0 xdut.xarray.xslice2_csp 0 1
ecs3  xrep3.csp 0 xdut.xarray.xslice3_csp 0 1
ecs4  xrep4.csn 0 xdut.xarray.xslice4_csn 0 1
ecs5  xrep5.csn 0 xdut.xarray.xslice5_csn 0 1
ecs6  xrep6.csn 0 xdut.xarray.xslice6_csn 0 1
ecs7  xrep7.csn 0 xdut.xarray.xslice7_csn 0 1

* VIN side drains of taps 1 and 7
edin1 xrep1.din 0 xdut.xarray.xslice1_din 0 1
edin7 xrep7.din 0 xdut.xarray.xslice7_din 0 1

.control
set num_threads=1
save all @m.xrep1.xtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xrep2.xtail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xrep3.xtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xrep4.xtail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrep5.xtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xrep6.xtail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrep7.xtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xrep1.xpin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrep7.xnin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc vsig 0.6 1.2 0.1

* ----------------------------------------------------------------------------
* Tail margins over the sweep, mV
* ----------------------------------------------------------------------------

let margin1 = (v(vdd) - v(xrep1.csp) - abs(@m.xrep1.xtail.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin2 = (v(vdd) - v(xrep2.csp) - abs(@m.xrep2.xtail.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin3 = (v(vdd) - v(xrep3.csp) - abs(@m.xrep3.xtail.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin4 = (v(xrep4.csn) - abs(@m.xrep4.xtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin5 = (v(xrep5.csn) - abs(@m.xrep5.xtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin6 = (v(xrep6.csn) - abs(@m.xrep6.xtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin7 = (v(xrep7.csn) - abs(@m.xrep7.xtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let tail_margin_p_mv = vecmin(margin1)
if vecmin(margin2) < tail_margin_p_mv
  let tail_margin_p_mv = vecmin(margin2)
end
if vecmin(margin3) < tail_margin_p_mv
  let tail_margin_p_mv = vecmin(margin3)
end
let tail_margin_n_mv = vecmin(margin4)
if vecmin(margin5) < tail_margin_n_mv
  let tail_margin_n_mv = vecmin(margin5)
end
if vecmin(margin6) < tail_margin_n_mv
  let tail_margin_n_mv = vecmin(margin6)
end
if vecmin(margin7) < tail_margin_n_mv
  let tail_margin_n_mv = vecmin(margin7)
end
let tail_margin_mv = tail_margin_p_mv
if tail_margin_n_mv < tail_margin_mv
  let tail_margin_mv = tail_margin_n_mv
end

* ----------------------------------------------------------------------------
* Pair margins, VIN at tap 1 (first point) and tap 7 (last point)
* ----------------------------------------------------------------------------

let pair1 = (v(xrep1.csp) - v(xrep1.din) - abs(@m.xrep1.xpin.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let pair7 = (v(xrep7.din) - v(xrep7.csn) - abs(@m.xrep7.xnin.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let pair_margin_t1_mv = pair1[0]
let pair_margin_t7_mv = pair7[6]
print tail_margin_mv tail_margin_p_mv tail_margin_n_mv pair_margin_t1_mv pair_margin_t7_mv

* ----------------------------------------------------------------------------
* VIN load
* ----------------------------------------------------------------------------

* Admittance of VIN at 10 MHz with VIN at each tap, from the current in the
* 200 ohm source. 10 MHz lies well below the preamp poles, so the Miller
* part of the pair's gate capacitance is counted whole.
setplot const
let vin_load_pf = -1
foreach level 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vsig dc = $level
  ac lin 1 10meg 10meg
  let admittance = ((v(sig) - v(vin)) / 200) / v(vin)
  let load = imag(admittance) / (2 * pi * 1e7) * 1e12
  set load_value = "$&load"
  setplot const
  if $load_value > vin_load_pf
    let vin_load_pf = $load_value
  end
end
print vin_load_pf
.endc

.end
