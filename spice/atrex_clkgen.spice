* ============================================================================
* atrex_clkgen.spice        delayed latch clocks CK and CKB
* ============================================================================

* A long-channel inverter sets t_ck and a short-channel inverter restores
* the edge. CK then takes two inverters and CKB one inverter behind an
* always-on transmission gate, which stands in for the missing inversion so
* that both drivers see one stage ahead of them. A weak cross-coupled pair
* across CK and CKB pulls the firing edges together when the nfet and pfet
* corners part.
*
* PD gates the restore stage as a NOR, so mid is held low and both paths
* rest exactly as with CLK low (CK low, CKB high, every latch in reset).

.subckt atrex_clkgen CLK PD CK CKB VDD VSS

* ----------------------------------------------------------------------------
* Delay and restore
* ----------------------------------------------------------------------------

* L = 1.4 um sets t_ck, lowest at ff, -20 C, 1.9 V
xd1n dly  CLK  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4       ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* about 6x the nfet width, so the rising and falling delays match at tt
xd1p dly  CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.4  l=1.4       ad=0.696  as=0.696  pd=5.38  ps=5.38
* restore, drives both paths
xd2n mid  dly  VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58
xd2p mid  dly  pdon VDD sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45   as=1.45   pd=10.58 ps=10.58

* Power-down gate on the restore stage. The series pfet is wide, so it
* slows the firing edge of mid, which both paths share, only a little.
xd3p pdon PD   VDD  VDD sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=2 ad=2.9    as=5.8    pd=20.58 ps=41.16
xd3n mid  PD   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* CK path
* ----------------------------------------------------------------------------

xa1n ckp  mid  VSS  VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15      ad=0.725  as=0.725  pd=5.58  ps=5.58
xa1p ckp  mid  VDD  VDD sky130_fd_pr__pfet_01v8 w=4.5  l=0.15      ad=1.305  as=1.305  pd=9.58  ps=9.58

* Keep xa2n in one finger. Two fingers of 2.75 um at L = 0.15 um fail the
* kit's BSIM4 parameter check at ff and -20 C (negative u0).
xa2n CK   ckp  VSS  VSS sky130_fd_pr__nfet_01v8 w=5.5  l=0.15      ad=1.595  as=1.595  pd=11.58 ps=11.58
xa2p CK   ckp  VDD  VDD sky130_fd_pr__pfet_01v8 w=11   l=0.15 nf=2 ad=1.595  as=3.19   pd=11.58 ps=23.16

* ----------------------------------------------------------------------------
* CKB path
* ----------------------------------------------------------------------------

* always on, matches the delay of xa1
xtgn ckbp VDD  mid  VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58
xtgp ckbp VSS  mid  VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58

* four N slices load CKB with about twice the three P slices on CK
xb1n CKB  ckbp VSS  VSS sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16
xb1p CKB  ckbp VDD  VDD sky130_fd_pr__pfet_01v8 w=18   l=0.15 nf=2 ad=2.61   as=5.22   pd=18.58 ps=37.16

* ----------------------------------------------------------------------------
* Skew trim
* ----------------------------------------------------------------------------

* minimum size, so the pair aligns the edges without slowing them much
xk1n CKB  CK   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk1p CKB  CK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xk2n CK   CKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk2p CK   CKB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26

.ends atrex_clkgen
