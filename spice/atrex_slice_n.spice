* ============================================================================
* atrex_slice_n.spice        nfet-input comparator slice, taps 4 to 7
* ============================================================================

* Q is high when VIN is above VREF, from regeneration until CKB rises, and
* high while CKB is high. Junction areas use 0.29 um of diffusion per side.

.subckt atrex_slice_n VIN VREF CKB VBN Q VDD VSS

* ----------------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------------

* tail, 20 uA from VBN; twice the VBN diode of atrex_bias at the same current
* density, so it mirrors 2:1 and keeps that device's standard threshold
xtail  CSN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4
+ ad=6.96 as=10.44 pd=49.16 ps=73.74

* input pair; WL = 3.2 um2 holds the pair sigma to 4.5 mV
xnin   DIN  VIN  CSN  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.4
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xnref  DREF VREF CSN  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.4
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* diode loads; W/L keeps the tap 7 pair saturated at sf_cold and ss_cold, and
* WL = 5 um2 keeps their mismatch near 2.5 mV at the input
xlin   DIN  DIN  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=1.25
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xlref  DREF DREF VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=1.25
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ----------------------------------------------------------------------------
* StrongARM latch, fires on CKB falling
* ----------------------------------------------------------------------------

* clocked tail; wide for a fast start
xclk   TL   CKB  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* input pair; WL = 4 um2 for a latch sigma under 8 mV with pfet matching
xm1    X1   DREF TL   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.4
+ ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
xm2    X2   DIN  TL   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.4
+ ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}

* cross-coupled pairs; small, since they act only once the inputs have split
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

.ends atrex_slice_n
