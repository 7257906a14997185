* ============================================================================
* atrex_bias.spice          constant-gm bias for the preamp tails
* ============================================================================

* Beta multiplier with a 4:1 nfet pair and a res_high_po degeneration. Both
* diodes are half-width copies of the preamp tails at the same current
* density, so every tail mirrors its diode 2:1. The loop runs in weak to
* moderate inversion, where the branch current is about n UT ln 4 / R, so it
* moves less over the corners than a square-law constant-gm bias would.
*
* The start-up pull-down on VBP is enabled through a pfet whose source is
* VBP and whose gate is VBN. Once the loop runs, VBP - VBN stays more than
* 0.6 V below that pfet's threshold, so the start-up branch carries only
* leakage and needs no static pull-up current.
*
* PD high forces the zero-current state. In that state the start-up sense
* pfet is fully on and holds kick at VDD, so the start-up is cut by a switch
* in series with its pull-down, which carries no current while PD is high.
* Releasing PD leaves VBP at VDD and VBN at VSS, and the start-up branch
* restarts the loop from there.

.subckt atrex_bias VDD VSS VBN VBP PD

* ----------------------------------------------------------------------------
* Core loop
* ----------------------------------------------------------------------------

* half N tail, 10 uA diode that sets VBN
xmn1 VBN  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=24  l=1 nf=2  ad=3.48  as=6.96  pd=24.58  ps=49.16
* four half tails in one device, same 12 um fingers as xmn1
xmn2 VBP  VBN  deg  VSS sky130_fd_pr__nfet_01v8 w=96  l=1 nf=8  ad=13.92 as=17.4  pd=98.32  ps=122.9
* half P tail, 10 uA diode that sets VBP
xmp1 VBP  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=64  l=1 nf=4  ad=9.28  as=13.92 pd=65.16  ps=97.74
* 1:1 mirror feeding xmn1, 10 uA
xmp2 VBN  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=64  l=1 nf=4  ad=9.28  as=13.92 pd=65.16  ps=97.74

* about 5.4 kohm at tt, l set for tails of 19.7 uA (10 uA per branch)
xr1  deg  VSS  VSS      sky130_fd_pr__res_high_po w=2.85 l=45.0

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* pulls VBP down while kick is high
xms1 VBP  kick son  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch, open in power-down while kick sits at VDD
xms4 son  PDB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standard-vt on purpose, an lvt device would conduct at ff_hot
xms2 kick VBN  VBP  VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds kick low once VBN is up
xms3 kick VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* PD inverter
xmi1 PDB  PD   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 PDB  PD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* VBP to VDD and VBN to VSS, against leakage alone once the loop is off
xmd1 VBP  PDB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 VBN  PD   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends atrex_bias
