Atrex comparator array thresholds with bench bias and clocks

* ============================================================================
* array.sp        nominal thresholds of the drawn array alone
* ============================================================================

.include ../spice/atrex_array.spice

xdut vdd 0 vin vrh vrl ckb vbn vbp t7 t6 t5 t4 t3 t2 t1 atrex_array

* supplies and references
vdd  vdd  0 {vdd}
vrh  vrh  0 {vrh}
vrl  vrl  0 {vrl}
vdrv vdrv 0 {vdd}

* input through the 200 ohm source, stepped by the search
vsig sig 0 dc 0.9
rsig sig vin 200

* ----------------------------------------------------------------------------
* Bias drivers
* ----------------------------------------------------------------------------

* 10 uA into copies of the bias block's two half-width diodes, so every
* tail mirrors its nominal 20 uA at each corner
ibn vdd vbn 10u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
ibp vbp 0 10u
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* ----------------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------------

* CKB falls at 0.3 ns from a kit buffer. CK clocks only the input
* register, since every latch fires on CKB.
vck  ck_src  0 pulse(0 {vdd} 0.3n 100p 100p 10n 40n)
vckb ckb_src 0 pulse({vdd} 0 0.3n 100p 100p 10n 40n)
xckbuf  ck_src  0 0 vdrv vdrv ck  sky130_fd_sc_hd__clkbuf_4
xckbbuf ckb_src 0 0 vdrv vdrv ckb sky130_fd_sc_hd__clkbuf_4

* encoder input register as the load
xreg1 ck t1 vdrv 0 0 vdrv vdrv q1 sky130_fd_sc_hd__dfrtn_1
xreg2 ck t2 vdrv 0 0 vdrv vdrv q2 sky130_fd_sc_hd__dfrtn_1
xreg3 ck t3 vdrv 0 0 vdrv vdrv q3 sky130_fd_sc_hd__dfrtn_1
xreg4 ck t4 vdrv 0 0 vdrv vdrv q4 sky130_fd_sc_hd__dfrtn_1
xreg5 ck t5 vdrv 0 0 vdrv vdrv q5 sky130_fd_sc_hd__dfrtn_1
xreg6 ck t6 vdrv 0 0 vdrv vdrv q6 sky130_fd_sc_hd__dfrtn_1
xreg7 ck t7 vdrv 0 0 vdrv vdrv q7 sky130_fd_sc_hd__dfrtn_1

.include threshold_search.sp

.end
