* ---------------------------------------------------------------------------
* cmfb.spice  two-pair common-mode feedback, degenerated, diode output
* ---------------------------------------------------------------------------
* The Vcr halves of both pairs drain into VCM, which a fixed PMOS source
* feeds with three tail units of current. What the Vcr halves leave flows
* into the diode xnd, so the control current is I_P - 2 I0 + 2gm(Vocm - Vcr):
* one tail unit at balance, and Is = 2gm(Vocm - Vcr) on top. The output
* halves drain into a copy of that node, so both halves of each pair see the
* same drain voltage.
.subckt cmfb VDD VSS OUTP OUTN VCR VBN VBNC VBPC VCM

* Pair on OUTP against Vcr
xm1  dummy OUTP src1 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ weak inversion, low VGS for the tail headroom at Vod = -0.4 V
xm2  VCM   VCR  src2 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matches xm1
xr12 src1 src2 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ about 140 kohm, linear range I0 R + 2nUT just over the 0.2 V swing a side
xt1  src1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, 1 uA split tail
xt2  src2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, its current reaches VCM

* Pair on OUTN against Vcr
xm3  dummy OUTN src3 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matches xm1
xm4  VCM   VCR  src4 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matches xm1
xr34 src3 src4 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ matches xr12
xt3  src3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xt4  src4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, its current reaches VCM

* Fixed PMOS sources, three tail units each
* Each replica tail unit sits under a copy of a Vcr pair half, so its drain
* sees the voltage of the split tails. The PMOS gate line carries no signal,
* so its devices are long for matching. The PMOS units also run at a low
* W/L, because the lower gm/I takes threshold mismatch less into their
* current; more gate area would slow pgate at power-up.
xr1  rsrc  VBN  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, replica of a split tail
xr2  rsrc  VBN  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, replica
xr3  rsrc  VBN  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, replica
xrc1 pgate VCR  rsrc  VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ copy of a Vcr pair half
xrc2 pgate VCR  rsrc  VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ copy of a Vcr pair half
xrc3 pgate VCR  rsrc  VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ copy of a Vcr pair half
xpr1 pr    pgate VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode unit, 200 um2 at W/L = 0.5 for the matching of I_P, more gate would slow the power-up of OTA2
xpr2 pr    pgate VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode unit, sized as xpr1
xpr3 pr    pgate VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode unit, sized as xpr1
xprc pgate VBPC  pr   VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ low-voltage cascode, sets the same drain voltage as xps
xps1 ps    pgate VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ source unit into VCM, sized as xpr1
xps2 ps    pgate VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ source unit into VCM, sized as xpr1
xps3 ps    pgate VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ source unit into VCM, sized as xpr1
xpsc VCM   VBPC  ps   VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ cascode, matches xprc
xpd  dummy pgate VDD  VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ W/L of three units, about 3 uA into the dummy node, accuracy not needed

* Feedforward capacitors
* The output common mode also reaches VCM through these capacitors, which puts
* a zero at gm/(2 Cf) on the pole of the diode node and keeps the OTA2 loop,
* three times faster than the OTA1 loop, stable. The differential signal
* cancels at VCM.
xcfp VCM OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 0.5 pF, top plate on VCM
xcfn VCM OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ matches xcfp

* Control diode and its dummy, cascoded like the OTA bottom devices
xnc  VCM   VBNC dd  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode unit
xnd  dd    VCM  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom unit, 1 uA at about 0.2 V overdrive
xncd dummy VBNC ddd VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xnc
xndd ddd   dummy VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xnd
.ends cmfb
