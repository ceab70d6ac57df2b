* ---------------------------------------------------------------------------
* ota.spice  fully differential cascode-current-mirror OTA with CMFB
* ---------------------------------------------------------------------------
* TRIMP is the mirror node of the INN-side input device and TRIMN that of the
* INP side, so a current sunk at TRIMP lowers the INP-side minus INN-side
* summing-node offset of the integrator. VCMO is the CMFB output and VCMI the
* gate line of the bottom devices; the level above ties them, and a bench
* breaks them to probe the common-mode loop.
.subckt ota VDD VSS INP INN OUTP OUTN VCR VBN VBNC VBPC TRIMP TRIMN VCMO VCMI

* Input pair and tail
xmn1 TRIMN INP  tail VSS sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 72 um2 for the flicker budget, wide for gm/Id
xmn2 TRIMP INN  tail VSS sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ matches xmn1
xmt1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit, 8 units for 8 uA in OTA1
xmt2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit
xmt3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit
xmt4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit
xmt5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit
xmt6 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit
xmt7 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit
xmt8 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit

* Low-voltage cascode mirror, INP side to OUTP
xmp1 pa    TRIMN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ short L keeps VSG and the mirror node high
xmp2 TRIMN VBPC  pa  VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ cascode, same density as xmp1
xmp3 poa   TRIMN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ B = 1
xmp4 OUTP  VBPC  poa VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ output cascode

* Low-voltage cascode mirror, INN side to OUTN
xmp5 pb    TRIMP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xmp1
xmp6 TRIMP VBPC  pb  VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xmp2
xmp7 pob   TRIMP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ B = 1
xmp8 OUTN  VBPC  pob VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ output cascode

* Bottom current sources under common-mode control
* Each bottom device is two copies of the CMFB diode and its cascode, since
* the kit's width bins move the current of a W=8 device by about 12 %.
xmn3a OUTP VBNC na  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, copy of the CMFB diode cascode
xmn3b OUTP VBNC na  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode copy
xmn4a na   VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of the CMFB diode, 2 uA in OTA1
xmn4b na   VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode copy
xmn5a OUTN VBNC nb  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode copy
xmn5b OUTN VBNC nb  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode copy
xmn6a nb   VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode copy
xmn6b nb   VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode copy

* Common-mode feedback
xcmfb VDD VSS OUTP OUTN VCR VBN VBNC VCMO cmfb

.ends ota
