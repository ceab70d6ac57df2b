* ---------------------------------------------------------------------------
* integrator.spice  fully differential SC integrator with reset
* ---------------------------------------------------------------------------
* SP and SN are the driven left plates of the sampling capacitors, XP and XN
* their right plates. CL loads each output to VSS for the hold-phase margin. SUMP and SUMN are the summing nodes and GATEP and GATEN
* the OTA gates that they feed; the top level ties each pair, and a bench
* breaks them for a loop-gain probe. CMO and CMI are the OTA's CMFB output
* and bottom gate line, tied and broken in the same way. Capacitors are in pF; MIM area is 500 um2 per pF. The
* MIM top plate (c0) faces the summing node, so the bottom-plate parasitic
* hangs on a driven node.
.subckt integrator VDD VSS SP SN XP XN SUMP SUMN GATEP GATEN OUTP OUTN VCR P1 P1B P2 P2B RESET RESETB
+ VBN VBNC VBPC TRIMP TRIMN CMO CMI cs=1 ci=5 cl=0.5 wright=2 wsumn=7 wsump=8 wreset=10

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
xcsp XP   SP   sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs)} l={sqrt(500*cs)}  $ sampling, a or a2 times Ci
xcsn XN   SN   sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs)} l={sqrt(500*cs)}  $ sampling, a or a2 times Ci
xcip SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci)} l={sqrt(500*ci)}  $ integrating, sets the swing
xcin SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci)} l={sqrt(500*ci)}  $ integrating, sets the swing
xclp OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cl)} l={sqrt(500*cl)}  $ load, slows the hold-phase crossing below the mirror poles
xcln OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cl)} l={sqrt(500*cl)}  $ load, slows the hold-phase crossing below the mirror poles

* ---------------------------------------------------------------------------
* Right-plate switches, opened first
* ---------------------------------------------------------------------------
xrightp XP VCR  P1 P1B VDD VSS switch wn={wright} wp={wright}  $ charge-setting switch, kept small
xrightn XN VCR  P1 P1B VDD VSS switch wn={wright} wp={wright}  $ charge-setting switch, kept small
xsump   XP SUMP P2 P2B VDD VSS switch wn={wsumn} wp={wsump}    $ settling budget at 0.9 V, ss_cold
xsumn   XN SUMN P2 P2B VDD VSS switch wn={wsumn} wp={wsump}    $ settling budget at 0.9 V, ss_cold

* ---------------------------------------------------------------------------
* Reset across Ci
* ---------------------------------------------------------------------------
xresetp SUMP OUTP RESET RESETB VDD VSS switch wn={wreset} wp={wreset}  $ T/20 on Ci
xresetn SUMN OUTN RESET RESETB VDD VSS switch wn={wreset} wp={wreset}  $ T/20 on Ci

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
* The INP-side summing node (SUMP) drives the OTA's inverting input.
xota VDD VSS GATEN GATEP OUTP OUTN VCR VBN VBNC VBPC TRIMP TRIMN CMO CMI ota

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cw_sump SUMP VSS 5f  $ wire load estimate
cw_sumn SUMN VSS 5f  $ wire load estimate
cw_xp   XP   VSS 3f  $ wire load estimate
cw_xn   XN   VSS 3f  $ wire load estimate
.ends integrator
