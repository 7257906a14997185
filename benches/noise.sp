comparator slice noise, gain, common mode and time constant
* ============================================================================
* noise.sp        preamp .noise and StrongARM latch noise estimate
* ============================================================================

* The noise figures are an estimate, since ngspice has no periodic noise
* analysis and its devices are silent in transient. The preamp part is the
* .noise output of the preamp with the latch in reset, integrated from 1 kHz
* to 10 GHz and divided by the preamp's DC gain. That output already holds
* the kT/C noise of the preamp output node.
*
* The latch part is the noise of the latch input pair integrated on the
* latch's own nodes ("The StrongARM Latch", B. Razavi, IEEE Solid-State
* Circuits Magazine, 2015). Each input device carries I_D with a drain
* noise density of 4 k T gamma gm. It discharges its inner node X (C_X)
* until the node has moved by V_X, where the cross-coupled device above it
* turns on, and then the output node (C_O) until that has moved by V_O,
* where the second cross-coupled pair turns on and regeneration takes over.
* The pair integrates for T = (C_X V_X + C_O V_O) / I_D. Over T the
* differential signal charge is gm v_in T and the differential noise charge
* has a variance of 4 k T gamma gm T, so at the latch input
*
*   v_latch^2 = 4 k T gamma I_D / (gm (C_X V_X + C_O V_O))
*
* which for the first phase alone and square-law devices is the familiar
* (2 k T gamma / C_X) (V_ov / V_X). The bench takes gamma from the drain
* noise of a replica pair, I_D, gm, V_X and V_O from replica devices, and C_X
* and C_O from .ac of the slice's own nodes. The noise of the cross-coupled
* devices is left out, since it enters after the input pair's gain.
*
* The latch part is referred to VIN by the effective gain from VIN to the
* latch gate during a decision (effective_gain.sp), not by the DC gain. The
* latch's kick and its share of the preamp output charge move that gain
* away from the DC gain with the latch in reset.
*
* C_X and C_O are taken in reset, where the reset switches are on and add
* their channel charge (roughly 1.5 fF of the 7 to 8 fF at X in the P
* latch), so the latch part can read up to about 10 % low. The replica pair
* runs with its tail fully on, where gm / I_D is lowest, which errs the
* other way.

* The slices and the ladder are simulated from their own files, schematic,
* since the array that holds them is drawn.
.include ../spice/atrex_ladder.spice
.include ../spice/atrex_slice_p.spice
.include ../spice/atrex_slice_n.spice

* ----------------------------------------------------------------------------
* Supplies, ladder and bias
* ----------------------------------------------------------------------------

vdd  VDD 0 {vdd}
vrh  VRH 0 {vrh}
vrl  VRL 0 {vrl}
xlad VRH TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 VRL 0 atrex_ladder

xbias VDD 0 VBN VBP 0 atrex_bias

* ----------------------------------------------------------------------------
* Slices at tap 1 and tap 7
* ----------------------------------------------------------------------------

* VIN at the tap through the 200 ohm source, levels set from the taps
vinp SRCP 0 0.6 ac 1
rinp SRCP VINP 200
vinn SRCN 0 1.2 ac 1
rinn SRCN VINN 200

* Kit buffers hold the latches in reset for the operating point, .ac and
* .noise, and fire them at 0.2 ns in the effective gain search.
vdrv  VDRV  0 {vdd}
vckin CKIN  0 pulse(0 {vdd} 0.2n 100p 100p 20n 40n)
vckbi CKBIN 0 pulse({vdd} 0 0.2n 100p 100p 20n 40n)
xckbuf  CKIN  0 0 VDRV VDRV CK  sky130_fd_sc_hd__clkbuf_4
xckbbuf CKBIN 0 0 VDRV VDRV CKB sky130_fd_sc_hd__clkbuf_4
cwire_ck  CK  0 5f
cwire_ckb CKB 0 5f

* ----------------------------------------------------------------------------
* P latch
* ----------------------------------------------------------------------------

* The P latch type is set here and nowhere else: the clock net of xp (CK
* for the nfet StrongARM, CKB for a pfet StrongARM) and the kit model of
* its input device on DIN, whose threshold the effective gain search shifts.
xp VINP TAP1 CK VBP QP VDD 0 atrex_slice_p

.control
set num_threads=1
set p_latch_device = "@m.xp.xm2.msky130_fd_pr__nfet_01v8_lvt[delvto]"
.endc

* ----------------------------------------------------------------------------
* N slice and loads
* ----------------------------------------------------------------------------

xn VINN TAP7 CKB VBN QN VDD 0 atrex_slice_n

* Q loads
xlp QP 0 0 VDD VDD YP sky130_fd_sc_hd__inv_1
xln QN 0 0 VDD VDD YN sky130_fd_sc_hd__inv_1

* the smaller of the two slices' |Q - QB|, for the search's stop
bdecided DECIDED 0 v = min(abs(v(qp) - v(xp.qb)), abs(v(qn) - v(xn.qb)))
rdecided DECIDED 0 1meg

* Differential test currents into the latch input, inner and output
* nodes, for the node capacitances. Their AC magnitude is zero except in
* the capacitance runs.
iip  0 xp.dref dc 0 ac 0
iim  xp.din 0  dc 0 ac 0
iin  0 xn.dref dc 0 ac 0
iinm xn.din 0  dc 0 ac 0
ixp  0 xp.x1 dc 0 ac 0
ixpm xp.x2 0 dc 0 ac 0
ixn  0 xn.x1 dc 0 ac 0
ixnm xn.x2 0 dc 0 ac 0
iop  0 xp.oa dc 0 ac 0
iopm xp.ob 0 dc 0 ac 0
ion  0 xn.oa dc 0 ac 0
ionm xn.ob 0 dc 0 ac 0

* circuit temperature, for kT
btemp TEMPK 0 v=temper+273.15
rtemp TEMPK 0 1meg

* ----------------------------------------------------------------------------
* Latch replicas
* ----------------------------------------------------------------------------

* Each replica is a whole slice instance, so its devices keep the slice
* netlist's sizes. Sources on its inner nodes set the one device that it
* stands for, and hold the others off or apart. The preamp tails are off
* and the gate and drain levels come from the operating point in the
* control block, so no slice noise reaches a replica.

* ----------------------------------------------------------------------------
* Latch replicas, P slice (nfet latch)
* ----------------------------------------------------------------------------

* Input pair and clocked tail in the integration phase, CK high, with both
* gates on the preamp common mode. The drain sources sense the differential
* drain current for gamma, and OA and OB are held at VSS, which turns the
* inner cross-coupled pair off.
xrlp  0 0 VDD VDD RQLP VDD 0 atrex_slice_p
vrgp  xrlp.din  0 dc 0.7 ac 1
vrgpr xrlp.dref xrlp.din 0
vrdp1 xrlp.x1 0 {vdd}
vrdp2 xrlp.x2 0 {vdd}
vrop  xrlp.oa 0 0
vrobp xrlp.ob 0 0
hrp1 RNP1 0    vrdp1 1k
hrp2 RNP  RNP1 vrdp2 -1k

* V_X, threshold of the inner cross-coupled nfet with its gate and drain at
* VDD and its source at X, found as a follower at 1 uA. The latch inputs
* sit at VSS, so the input pair is off.
xrxp  0 0 VDD VDD RQXP VDD 0 atrex_slice_p
vrxpi xrxp.din  0 0
vrxpr xrxp.dref 0 0
vrxpa xrxp.oa VDD 0
vrxpb xrxp.ob VDD 0
irpx  xrxp.x1 0 1u

* V_O, threshold of the outer cross-coupled pfets, OA and OB joined as one
* diode at 1 uA a device
xrop  0 0 VDD VDD RQOP VDD 0 atrex_slice_p
vropi xrop.din  0 0
vropr xrop.dref 0 0
vropj xrop.oa xrop.ob 0
irpo  xrop.oa 0 2u

* ----------------------------------------------------------------------------
* Latch replicas, N slice (pfet latch)
* ----------------------------------------------------------------------------

* input pair and clocked tail, CKB low, OA and OB held at VDD
xrln  VDD VDD 0 0 RQLN VDD 0 atrex_slice_n
vrgn  xrln.din  0 dc 1.0 ac 1
vrgnr xrln.dref xrln.din 0
vrdn1 xrln.x1 0 0
vrdn2 xrln.x2 0 0
vron  xrln.oa VDD 0
vrobn xrln.ob VDD 0
hrn1 RNN1 0    vrdn1 1k
hrn2 RNN  RNN1 vrdn2 -1k

* V_X, inner cross-coupled pfet as a follower at 1 uA
xrxn  VDD VDD 0 0 RQXN VDD 0 atrex_slice_n
vrxni xrxn.din  VDD 0
vrxnr xrxn.dref VDD 0
vrxna xrxn.oa 0 0
vrxnb xrxn.ob 0 0
irnx  VDD xrxn.x1 1u

* V_O, outer cross-coupled nfets as one diode at 1 uA a device
xron  VDD VDD 0 0 RQON VDD 0 atrex_slice_n
vroni xron.din  VDD 0
vronr xron.dref VDD 0
vronj xron.oa xron.ob 0
irno  VDD xron.oa 2u

.include effective_gain.sp

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* VIN at the taps
op
let tap_low = v(tap1)
let tap_high = v(tap7)
alter vinp dc = $&tap_low
alter vinn dc = $&tap_high

op
let cm_p = (v(xp.din) + v(xp.dref)) / 2
let cm_n = (v(xn.din) + v(xn.dref)) / 2
set tk = "$&v(tempk)"
set vsup = "$&v(vdd)"
echo "cm_p = $&cm_p"
echo "cm_n = $&cm_n"

* replica thresholds; the drains sit halfway through the inner node's swing
let vx_p = abs(@m.xrxp.xm3.msky130_fd_pr__nfet_01v8_lvt[vth])
let vo_p = abs(@m.xrop.xm5.msky130_fd_pr__pfet_01v8_lvt[vth])
let vx_n = abs(@m.xrxn.xm3.msky130_fd_pr__pfet_01v8_lvt[vth])
let vo_n = abs(@m.xron.xm5.msky130_fd_pr__nfet_01v8_lvt[vth])
set vxp = "$&vx_p"
set vop = "$&vo_p"
set vxn = "$&vx_n"
set von = "$&vo_n"
let drain_p = $vsup - $vxp / 2
let drain_n = $vxn / 2
alter vrgp dc = $&cm_p
alter vrgn dc = $&cm_n
alter vrdp1 dc = $&drain_p
alter vrdp2 dc = $&drain_p
alter vrdn1 dc = $&drain_n
alter vrdn2 dc = $&drain_n

op
let id_p = abs(@m.xrlp.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let gm_p = @m.xrlp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_n = abs(@m.xrln.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let gm_n = @m.xrln.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
set idp = "$&id_p"
set gmp = "$&gm_p"
set idn = "$&id_n"
set gmn = "$&gm_n"
let gm_id_p = gm_p / id_p
let gm_id_n = gm_n / id_n
let id_p_ua = id_p * 1e6
let id_n_ua = id_n * 1e6
echo "latch_id_p_ua = $&id_p_ua"
echo "latch_gm_id_p = $&gm_id_p"
echo "latch_id_n_ua = $&id_n_ua"
echo "latch_gm_id_n = $&gm_id_n"
echo "latch_vx_p = $vxp"
echo "latch_vo_p = $vop"
echo "latch_vx_n = $vxn"
echo "latch_vo_n = $von"

* ----------------------------------------------------------------------------
* Gain and time constant
* ----------------------------------------------------------------------------

ac dec 40 1k 10g
let adp = abs(v(xp.dref) - v(xp.din))
let adn = abs(v(xn.dref) - v(xn.din))
meas ac gain_p find adp at=1k
meas ac gain_n find adn at=1k
let hp = gain_p / sqrt(2)
let hn = gain_n / sqrt(2)
meas ac f3_p when adp=hp fall=1
meas ac f3_n when adn=hn fall=1
let tau_p = 1e9 / (2 * pi * f3_p)
let tau_n = 1e9 / (2 * pi * f3_n)
set gp = "$&gain_p"
set gn = "$&gain_n"
echo "gain_p = $gp"
echo "gain_n = $gn"
set egp = "$&const.effective_gain_p"
set egn = "$&const.effective_gain_n"
echo "effective_gain_p = $egp"
echo "effective_gain_n = $egn"
echo "effective_gain_p_pos = $&const.effective_gain_p_pos"
echo "effective_gain_p_neg = $&const.effective_gain_p_neg"
echo "effective_gain_n_pos = $&const.effective_gain_n_pos"
echo "effective_gain_n_neg = $&const.effective_gain_n_neg"
let tau_skew_ns = abs(tau_p - tau_n)
echo "tau_p = $&tau_p"
echo "tau_n = $&tau_n"
echo "tau_skew_ns = $&tau_skew_ns"

* ----------------------------------------------------------------------------
* Node capacitances
* ----------------------------------------------------------------------------

* One unit of current into one node of each pair and out of the other,
* inputs quiet, latch in reset. The node resistance is half the
* differential impedance at 1 kHz, and C follows from its pole. The latch
* poles lie near 10 GHz, so those sweeps run to 1 THz.
alter vinp ac = 0
alter vinn ac = 0
alter iip ac = 1
alter iim ac = 1
alter iin ac = 1
alter iinm ac = 1
ac dec 40 1k 10g
let zp = abs(v(xp.dref) - v(xp.din)) / 2
let zn = abs(v(xn.dref) - v(xn.din)) / 2
meas ac rnode_p find zp at=1k
meas ac rnode_n find zn at=1k
let zhp = rnode_p / sqrt(2)
let zhn = rnode_n / sqrt(2)
meas ac fz_p when zp=zhp fall=1
meas ac fz_n when zn=zhn fall=1
let cnode_p = 1e15 / (2 * pi * fz_p * rnode_p)
let cnode_n = 1e15 / (2 * pi * fz_n * rnode_n)
echo "cnode_p_ff = $&cnode_p"
echo "cnode_n_ff = $&cnode_n"
alter iip ac = 0
alter iim ac = 0
alter iin ac = 0
alter iinm ac = 0

alter ixp ac = 1
alter ixpm ac = 1
alter ixn ac = 1
alter ixnm ac = 1
ac dec 40 1k 1t
let zxp = abs(v(xp.x1) - v(xp.x2)) / 2
let zxn = abs(v(xn.x1) - v(xn.x2)) / 2
meas ac rx_p find zxp at=1k
meas ac rx_n find zxn at=1k
let zhxp = rx_p / sqrt(2)
let zhxn = rx_n / sqrt(2)
meas ac fx_p when zxp=zhxp fall=1
meas ac fx_n when zxn=zhxn fall=1
let cin_p = 1 / (2 * pi * fx_p * rx_p)
let cin_n = 1 / (2 * pi * fx_n * rx_n)
set cinp = "$&cin_p"
set cinn = "$&cin_n"
alter ixp ac = 0
alter ixpm ac = 0
alter ixn ac = 0
alter ixnm ac = 0

alter iop ac = 1
alter iopm ac = 1
alter ion ac = 1
alter ionm ac = 1
ac dec 40 1k 1t
let zop = abs(v(xp.oa) - v(xp.ob)) / 2
let zon = abs(v(xn.oa) - v(xn.ob)) / 2
meas ac ro_p find zop at=1k
meas ac ro_n find zon at=1k
let zhop = ro_p / sqrt(2)
let zhon = ro_n / sqrt(2)
meas ac fo_p when zop=zhop fall=1
meas ac fo_n when zon=zhon fall=1
let cout_p = 1 / (2 * pi * fo_p * ro_p)
let cout_n = 1 / (2 * pi * fo_n * ro_n)
set coutp = "$&cout_p"
set coutn = "$&cout_n"
alter iop ac = 0
alter iopm ac = 0
alter ion ac = 0
alter ionm ac = 0
alter vinp ac = 1
alter vinn ac = 1
let cin_p_ff = $cinp * 1e15
let cout_p_ff = $coutp * 1e15
let cin_n_ff = $cinn * 1e15
let cout_n_ff = $coutn * 1e15
echo "cin_p_ff = $&cin_p_ff"
echo "cout_p_ff = $&cout_p_ff"
echo "cin_n_ff = $&cin_n_ff"
echo "cout_n_ff = $&cout_n_ff"

* ----------------------------------------------------------------------------
* Preamp noise
* ----------------------------------------------------------------------------

noise v(xp.dref, xp.din) vinp dec 40 1k 10g
set onp = "$&onoise_total"
noise v(xn.dref, xn.din) vinn dec 40 1k 10g
set onn = "$&onoise_total"

* ----------------------------------------------------------------------------
* Latch pair drain noise
* ----------------------------------------------------------------------------

* differential drain current density between 1 GHz and 2 GHz, far above the
* flicker corner
noise v(rnp) vrgp lin 11 1g 2g
let sdiff_p = onoise_total^2 / 1e6 / 1e9
set sdp = "$&sdiff_p"
noise v(rnn) vrgn lin 11 1g 2g
let sdiff_n = onoise_total^2 / 1e6 / 1e9
set sdn = "$&sdiff_n"

* ----------------------------------------------------------------------------
* Latch estimate and total
* ----------------------------------------------------------------------------

let kb = 1.380649e-23
let gamma_p = $sdp / (2 * 4 * kb * $tk * $gmp)
let gamma_n = $sdn / (2 * 4 * kb * $tk * $gmn)
let charge_p = $cinp * $vxp + $coutp * $vop
let charge_n = $cinn * $vxn + $coutn * $von
let vl_p = sqrt(4 * kb * $tk * gamma_p * $idp / ($gmp * charge_p))
let vl_n = sqrt(4 * kb * $tk * gamma_n * $idn / ($gmn * charge_n))
let tint_p = charge_p / $idp * 1e12
let tint_n = charge_n / $idn * 1e12
let noise_pre_p_mv = 1e3 * $onp / $gp
let noise_pre_n_mv = 1e3 * $onn / $gn
let noise_latch_p_mv = 1e3 * vl_p / $egp
let noise_latch_n_mv = 1e3 * vl_n / $egn
let totp = sqrt(noise_pre_p_mv^2 + noise_latch_p_mv^2)
let totn = sqrt(noise_pre_n_mv^2 + noise_latch_n_mv^2)
let input_noise_mv = totp
if totn > totp
  let input_noise_mv = totn
end
echo "latch_gamma_p = $&gamma_p"
echo "latch_gamma_n = $&gamma_n"
echo "latch_tint_p_ps = $&tint_p"
echo "latch_tint_n_ps = $&tint_n"
echo "noise_pre_p_mv = $&noise_pre_p_mv"
echo "noise_pre_n_mv = $&noise_pre_n_mv"
echo "noise_latch_p_mv = $&noise_latch_p_mv"
echo "noise_latch_n_mv = $&noise_latch_n_mv"
echo "noise_total_p_mv = $&totp"
echo "noise_total_n_mv = $&totn"
if const.gain_agreed > 0
  echo "input_noise_mv = $&input_noise_mv"
end
.endc

.end
