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
xmn1 TRIMN INP tail VSS sky130_fd_pr__nfet_01v8 w=96 l=1.5 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ 144 um2 for the flicker budget, weak inversion for gm/Id
xmn2 TRIMP INN tail VSS sky130_fd_pr__nfet_01v8 w=96 l=1.5 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ matches xmn1
xmt1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, 8 units for 8 uA in OTA1
xmt2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xmt3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xmt4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xmt5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xmt6 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xmt7 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xmt8 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit

* Low-voltage cascode mirror, INP side to OUTP
xmp1 pa    TRIMN VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 32 um2 for matching and flicker, short L for the mirror pole
xmp2 TRIMN VBPC  pa  VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ cascode, short L for little capacitance on the mirror node
xmp3 poa   TRIMN VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ B = 1
xmp4 OUTP  VBPC  poa VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ output cascode

* Low-voltage cascode mirror, INN side to OUTN
xmp5 pb    TRIMP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ matches xmp1
xmp6 TRIMP VBPC  pb  VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xmp2
xmp7 pob   TRIMP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ B = 1
xmp8 OUTN  VBPC  pob VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ output cascode

* Bottom current sources under common-mode control
* Each bottom device is four copies of the CMFB diode and its cascode, so
* the ratio holds across the kit's width bins.
xmcpa OUTP VBNC na VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode unit, copy of the CMFB diode cascode
xmcpb OUTP VBNC na VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode unit, copy of the CMFB diode cascode
xmcpc OUTP VBNC na VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode unit, copy of the CMFB diode cascode
xmcpd OUTP VBNC na VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode unit, copy of the CMFB diode cascode
xmbpa na VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom unit, copy of the CMFB diode
xmbpb na VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom unit, copy of the CMFB diode
xmbpc na VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom unit, copy of the CMFB diode
xmbpd na VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom unit, copy of the CMFB diode
xmcna OUTN VBNC nb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode unit, copy of the CMFB diode cascode
xmcnb OUTN VBNC nb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode unit, copy of the CMFB diode cascode
xmcnc OUTN VBNC nb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode unit, copy of the CMFB diode cascode
xmcnd OUTN VBNC nb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode unit, copy of the CMFB diode cascode
xmbna nb VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom unit, copy of the CMFB diode
xmbnb nb VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom unit, copy of the CMFB diode
xmbnc nb VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom unit, copy of the CMFB diode
xmbnd nb VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom unit, copy of the CMFB diode

* Common-mode feedback
xcmfb VDD VSS OUTP OUTN VCR VBN VBNC VBPC VCMO cmfb
.ends ota
