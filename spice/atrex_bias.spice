* ============================================================================
* atrex_bias.spice          constant-gm bias for the preamp tails
* ============================================================================

* Beta multiplier with a 4:1 nfet pair and a res_high_po degeneration. Both
* diodes are exact copies of the preamp tails, so every tail mirrors its
* diode 1:1. The loop runs in weak to moderate inversion, where the branch
* current is about n UT ln 4 / R, so it moves less over the corners than a
* square-law constant-gm bias would.
*
* The start-up pull-down on VBP is enabled through a pfet whose source is
* VBP and whose gate is VBN. Once the loop runs, VBP - VBN stays more than
* 0.6 V below that pfet's threshold, so the start-up branch carries only
* leakage and needs no static pull-up current.

.subckt atrex_bias VDD VSS VBN VBP

* ----------------------------------------------------------------------------
* Core loop
* ----------------------------------------------------------------------------

* N tail copy, 20 uA diode that sets VBN
xmn1 VBN  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=48  l=1 nf=4  ad=6.96  as=10.44 pd=49.16  ps=73.74
* four tail copies in one device, same 12 um fingers as xmn1
xmn2 VBP  VBN  deg  VSS sky130_fd_pr__nfet_01v8 w=192 l=1 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22
* P tail copy, 20 uA diode that sets VBP
xmp1 VBP  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=8  ad=18.56 as=23.2  pd=130.32 ps=162.9
* 1:1 mirror feeding xmn1
xmp2 VBN  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=8  ad=18.56 as=23.2  pd=130.32 ps=162.9

* 2.64 kohm at tt, l set for 19.9 uA per branch (39.9 uA in all)
xr1  deg  VSS  VSS      sky130_fd_pr__res_high_po w=2.85 l=21.9

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* pulls VBP down while kick is high
xms1 VBP  kick VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standard-vt on purpose, an lvt device would conduct at ff_hot
xms2 kick VBN  VBP  VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds kick low once VBN is up
xms3 kick VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends atrex_bias
