* ---------------------------------------------------------------------------
* bias.spice  bias distribution from the 5 uA master current
* ---------------------------------------------------------------------------
* IBIAS is also the gate line VBN of OTA1, whose tail and CMFB tails are
* ratioed to the master diode below.
.subckt bias VDD VSS IBIAS VBN2 VBNC VBPC ITRIM

* Master diode
* Repeated unit devices keep every ratio free of narrow-width error. The unit
* is W/L = 10/10, because the CMFB tails and replicas that copy it set the
* output common mode, and 100 um2 keeps each near 0.7 % at 1 uA.
xm0a IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, five of them carry 5 uA
xm0b IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xm0c IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xm0d IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit
xm0e IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit

* PMOS reference leg
xm1  pref  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, 1 uA
* Every sourced current is a number of PMOS units of 0.25 uA, 64 um2 each,
* because the trim reach follows ITRIM's ratio to this diode.
xp1a pref  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit, four carry 1 uA
xp1b pref  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit
xp1c pref  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit
xp1d pref  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode unit

* OTA2 gate line at the density of OTA1
* OTA2 runs at the current of OTA1, because its CMFB's linear range scales
* with the tail unit current and must cover its swing.
xp2a VBN2  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit, four give 1 uA
xp2b VBN2  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit
xp2c VBN2  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit
xp2d VBN2  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit
xm2  VBN2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit at 1 uA

* NMOS cascode gate, VGS of a cascode plus a drain margin
xp3a VBNC  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit, two give 0.5 uA
xp3b VBNC  pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit
xm3  VBNC  VBNC  s3  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ density of the OTA1 cascodes
xm4  s3    VBNC  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ triode, sets the 0.27 V margin over the bottom units' Vdsat

* PMOS cascode gate
xm5  VBPC  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bias unit, 1 uA
xp5  s5    VBPC  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ triode, sets the 0.2 V margin
xp6  VBPC  VBPC  s5  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ density of the OTA1 cascodes

* Trim DAC reference current
xp7a ITRIM pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit, two give 0.5 uA, seven trim units of 71 nA for 21 mV of reach at ss_cold
xp7b ITRIM pref  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit

* Wire loads
cw_pref  pref  VSS 3f   $ wire load estimate
cw_s3    s3    VSS 1f   $ wire load estimate
cw_s5    s5    VSS 1f   $ wire load estimate
cw_vbn2  VBN2  VSS 10f  $ wire load estimate, runs to OTA2
cw_vbnc  VBNC  VSS 10f  $ wire load estimate, runs to both OTAs
cw_vbpc  VBPC  VSS 10f  $ wire load estimate, runs to both OTAs
cw_itrim ITRIM VSS 5f   $ wire load estimate
.ends bias
