* ---------------------------------------------------------------------------
* loop_filter.spice  two-integrator chain of the modulator
* ---------------------------------------------------------------------------
* Each integrator's summing nodes and the OTA gates they feed are separate
* ports, as are its CMFB output and bottom-gate line. The top level ties each
* pair, and the stability bench breaks them for its loop-gain probes.
.subckt loop_filter VDD VSS INP INN VCR VREFP VREFN SHORT Q QB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RESET RESETB
+ VBN1 VBN2 VBNC VBPC TRIMP TRIMN
+ SUM1P SUM1N GATE1P GATE1N CMO1 CMI1 OUT1P OUT1N
+ SUM2P SUM2N GATE2P GATE2N CMO2 CMI2 OUT2P OUT2N

* ---------------------------------------------------------------------------
* First integrator, Cs1 shared by input and DAC
* ---------------------------------------------------------------------------
xinput VDD VSS INP INN VCR SHORT P1D P1DB sp1 sn1 input_switch
xdac1  VDD VSS Q QB P2D sp1 sn1 VREFP VREFN refdac wn=7 wp=8
xint1  VDD VSS sp1 sn1 xp1 xn1 SUM1P SUM1N GATE1P GATE1N OUT1P OUT1N VCR P1 P1B P2 P2B RESET RESETB
+      VBN1 VBNC VBPC TRIMP TRIMN CMO1 CMI1 integrator cs=1 ci=4 cl=0.5 wright=2 wsumn=7 wsump=8 wreset=8

* ---------------------------------------------------------------------------
* Second integrator, Cs2 from the first integrator and Cd2 from the DAC
* ---------------------------------------------------------------------------
xs2p   OUT1P sp2 P1D P1DB VDD VSS switch wn=0.6 wp=0.6  $ T/20 on Cs2
xs2n   OUT1N sn2 P1D P1DB VDD VSS switch wn=0.6 wp=0.6  $ T/20 on Cs2
xs2cp  VCR   sp2 P2D P2DB VDD VSS switch wn=0.6 wp=0.6  $ T/20 on Cs2
xs2cn  VCR   sn2 P2D P2DB VDD VSS switch wn=0.6 wp=0.6  $ T/20 on Cs2
xd2cp  VCR   dp2 P1D P1DB VDD VSS switch wn=0.6 wp=0.6  $ T/20 on Cd2
xd2cn  VCR   dn2 P1D P1DB VDD VSS switch wn=0.6 wp=0.6  $ T/20 on Cd2
xdac2  VDD VSS Q QB P2D dp2 dn2 VREFP VREFN refdac wn=0.42 wp=0.42
xcd2p  xp2 dp2 sky130_fd_pr__cap_mim_m3_1 w=7.906 l=7.906  $ Cd2 = 0.125 pF
xcd2n  xn2 dn2 sky130_fd_pr__cap_mim_m3_1 w=7.906 l=7.906  $ Cd2 = 0.125 pF
xint2  VDD VSS sp2 sn2 xp2 xn2 SUM2P SUM2N GATE2P GATE2N OUT2P OUT2N VCR P1 P1B P2 P2B RESET RESETB
+      VBN2 VBNC VBPC trim2p trim2n CMO2 CMI2 integrator cs=0.25 ci=0.5 cl=0.25 wright=0.8 wsumn=0.8 wsump=0.8 wreset=1

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cw_sp1 sp1   VSS 5f   $ wire load estimate
cw_sn1 sn1   VSS 5f   $ wire load estimate
cw_o1p OUT1P VSS 10f  $ wire load estimate, runs to the second integrator
cw_o1n OUT1N VSS 10f  $ wire load estimate, runs to the second integrator
cw_sp2 sp2   VSS 3f   $ wire load estimate
cw_sn2 sn2   VSS 3f   $ wire load estimate
cw_dp2 dp2   VSS 3f   $ wire load estimate
cw_dn2 dn2   VSS 3f   $ wire load estimate
.ends loop_filter
