* ---------------------------------------------------------------------------
* cmfb.spice  two-pair common-mode feedback, degenerated, diode output
* ---------------------------------------------------------------------------
.subckt cmfb VDD VSS OUTP OUTN VCR VBN VBNC VCM

* Pair on OUTP against Vcr
xm1  sense OUTP src1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion, low VGS for the tail headroom
xm2  dummy VCR  src2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xm1
xr12 src1 src2 VSS sky130_fd_pr__res_high_po w=0.35 l=300  $ about 280 kohm, linear to 0.38 V at 1 uA a side
xt1  src1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one bias unit, 1 uA split tail
xt2  src2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one bias unit

* Pair on OUTN against Vcr
xm3  sense OUTN src3 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xm1
xm4  dummy VCR  src4 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xm1
xr34 src3 src4 VSS sky130_fd_pr__res_high_po w=0.35 l=300  $ matches xr12
xt3  src3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one bias unit
xt4  src4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one bias unit

* Sensed current to the control diode
* The diode is cascoded like the OTA bottom devices, so both see the same VDS.
* The sense node carries It + 2(Vocm - Vcr)/(R + 2/gm), half of Is = 2gm(Vocm - Vcr)
* on top of the standing current. The Vcr halves return through a dummy diode,
* so both halves of each pair see the same drain voltage.
xp1  sense sense VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode for 2 uA, long for matching to xp2
xp3  dummy dummy VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xp1
xp2  VCM   sense VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 copy
xnc  VCM   VBNC  dd  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode at the density of the OTA bottom cascodes
xnd  dd    VCM   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode output, half of each OTA bottom device

.ends cmfb
