* ============================================================================
* atrex_slice_p.spice        pfet-input comparator slice, taps 1 to 3
* ============================================================================

* Q is high when VIN is above VREF, from regeneration until CKB rises, and
* high while CKB is high. Junction areas use 0.29 um of diffusion per side.

.subckt atrex_slice_p VIN VREF CKB VBP Q VDD VSS

* ----------------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------------

* tail, 20 uA from VBP; twice the VBP diode of atrex_bias at the same current
* density, so it mirrors 2:1 and keeps that device's standard threshold
xtail  CSP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=128 l=1 nf=8
+ ad=18.56 as=23.2 pd=130.32 ps=162.9

* input pair; WL = 11.9 um2 holds the pair sigma to 4.5 mV. The n-well is
* on VDD, not on CSP, so the body effect lifts CSP and gives the tap 1 pair
* about 0.14 V more drain headroom at ff_hot
xpin   DIN  VIN  CSP  VDD  sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35
+ ad={34*0.29} as={34*0.29} pd={2*(34+0.29)} ps={2*(34+0.29)}
xpref  DREF VREF CSP  VDD  sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35
+ ad={34*0.29} as={34*0.29} pd={2*(34+0.29)} ps={2*(34+0.29)}

* diode loads; W/L = 2 holds the output common mode at 0.63 V (sf_cold) to
* 0.70 V (fs_hot), low enough that the tap 1 pair stays saturated at fs_hot,
* and WL = 8 um2 keeps the load mismatch near 2 mV at the input
xlin   DIN  DIN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xlref  DREF DREF VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ----------------------------------------------------------------------------
* StrongARM latch, fires on CKB falling
* ----------------------------------------------------------------------------

* clocked tail; half the pair's width, so TL rises no faster than the
* preamp can follow
xclk   TL   CKB  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* input pair; the gates sit near 0.65 V, so the pair sees a VSG near 1 V.
* Its channel charge is drawn from the preamp output as the pair turns on
* and given back as it turns off, which kicks DIN and DREF up on the firing
* edge and down on the reset edge. WL = 2.8 um2 keeps that kick small, at
* 9.2 mV of pair sigma
xm1    X1   DREF TL   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xm2    X2   DIN  TL   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* cross-coupled pairs; as the N slice's, since they act only once the
* inputs have split
xm3    OA   OB   X1   VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xm4    OB   OA   X2   VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xm5    OA   OB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xm6    OB   OA   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* reset switches, outputs and inner nodes to VSS while CKB is high
xr1    OA   CKB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xr2    OB   CKB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xr3    X1   CKB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xr4    X2   CKB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

* one on each latch output so that both see the same load; QB is unused
xqn    Q    OA   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xqp    Q    OA   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xqbn   QB   OB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xqbp   QB   OB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

.ends atrex_slice_p
