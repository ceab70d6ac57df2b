* ---------------------------------------------------------------------------
* loop_filter.spice  two-integrator chain of the modulator
* ---------------------------------------------------------------------------
* Each integrator's summing nodes and the OTA gates they feed are separate
* ports, as are its CMFB output and bottom-gate line. The top level ties each
* pair, and the stability bench breaks them for its loop-gain probes.
* The first integrator's capacitors and switches are the drawn array, and
* the second's are the parameters of loop_sizes.spice.
.subckt loop_filter VDD VSS INP INN VCR VREFP VREFN SHORT Q QB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RESET RESETB
+ VBN1 VBN2 VBNC VBPC TRIMP TRIMN
+ SUM1P SUM1N GATE1P GATE1N CMO1 CMI1 OUT1P OUT1N
+ SUM2P SUM2N GATE2P GATE2N CMO2 CMI2 OUT2P OUT2N

* ---------------------------------------------------------------------------
* First integrator, Cs1 shared by input and DAC
* ---------------------------------------------------------------------------
xinput VDD VSS INP INN VCR SHORT P1D P1DB sp1 sn1 input_switch
xdac1  VDD VSS Q QB P2D sp1 sn1 VREFP VREFN refdac wn={w_ref1n} wp={w_ref1p}
xint1  VDD VSS sp1 sn1 SUM1P SUM1N GATE1P GATE1N OUT1P OUT1N VCR P1 P1B P2 P2B RESET RESETB
+      VBN1 VBNC VBPC TRIMP TRIMN CMO1 CMI1 first_integrator

* ---------------------------------------------------------------------------
* Second integrator, Cs2 from the first integrator and Cd2 from the DAC
* ---------------------------------------------------------------------------
xs2p   OUT1P sp2 P1D P1DB VDD VSS switch wn={w_sample2} wp={w_sample2}
xs2n   OUT1N sn2 P1D P1DB VDD VSS switch wn={w_sample2} wp={w_sample2}
xs2cp  VCR   sp2 P2D P2DB VDD VSS switch wn={w_vcr2} wp={w_vcr2}
xs2cn  VCR   sn2 P2D P2DB VDD VSS switch wn={w_vcr2} wp={w_vcr2}
xd2cp  VCR   dp2 P1D P1DB VDD VSS switch wn={w_cd2} wp={w_cd2}
xd2cn  VCR   dn2 P1D P1DB VDD VSS switch wn={w_cd2} wp={w_cd2}
xdac2  VDD VSS Q QB P2D dp2 dn2 VREFP VREFN refdac wn={w_ref2} wp={w_ref2}
xcd2p  xp2 dp2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cd2_pf)} l={sqrt(500*cd2_pf)}
xcd2n  xn2 dn2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cd2_pf)} l={sqrt(500*cd2_pf)}
xint2  VDD VSS sp2 sn2 xp2 xn2 SUM2P SUM2N GATE2P GATE2N OUT2P OUT2N VCR P1 P1B P2 P2B RESET RESETB
+      VBN2 VBNC VBPC trim2p trim2n CMO2 CMI2 integrator
+      cs={cs2_pf} ci={ci2_pf} cl={cl2_pf} wright={w_right2} wsumn={w_sum2} wsump={w_sum2} wreset={w_reset2}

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
