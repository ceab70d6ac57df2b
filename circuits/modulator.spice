* ---------------------------------------------------------------------------
* modulator.spice  Argetta second-order delta-sigma modulator, top level
* ---------------------------------------------------------------------------
.subckt modulator VDD VSS CLK INP INN VREFP VREFN VCR IBIAS
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SHORT RESET DOUT

* ---------------------------------------------------------------------------
* Bias, trim and clocks
* ---------------------------------------------------------------------------
xbias  VDD VSS IBIAS vbn2 vbnc vbpc itrim bias
xtrim  VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 itrim trimp trimn trim_dac
xclock VDD VSS CLK p1 p1b p1d p1db p2 p2b p2d p2db pc clockgen
xreset RESET resetb VDD VSS inv wn=1 wp=2  $ drives four reset switches

* ---------------------------------------------------------------------------
* Loop filter, probe ports tied
* ---------------------------------------------------------------------------
xloop VDD VSS INP INN VCR VREFP VREFN SHORT q qb
+     p1 p1b p1d p1db p2 p2b p2d p2db RESET resetb
+     IBIAS vbn2 vbnc vbpc trimp trimn
+     sum1p sum1n sum1p sum1n cm1 cm1 o1p o1n
+     sum2p sum2n sum2p sum2n cm2 cm2 o2p o2n loop_filter

* ---------------------------------------------------------------------------
* Quantizer and DOUT buffer
* ---------------------------------------------------------------------------
* The latch drives both DACs on its own net, so that a load or a glitch on
* the DOUT pin cannot move the fed-back charge.
xcomp       VDD    VSS o2p o2n pc q qb comparator
xdout_first q      dout_b VDD VSS inv                $ minimum, light load on the latch
xdout_pin   dout_b DOUT   VDD VSS inv wn=0.7 wp=2    $ edges of 4 to 9 ns into 1 pF, p three times n for equal edges

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cw_cm1    cm1    VSS 2f   $ wire load estimate
cw_cm2    cm2    VSS 2f   $ wire load estimate
cw_o2p    o2p    VSS 5f   $ wire load estimate
cw_o2n    o2n    VSS 5f   $ wire load estimate
cw_q      q      VSS 10f  $ wire load estimate, both DACs and the DOUT buffer
cw_qb     qb     VSS 10f  $ wire load estimate, both DACs
cw_dout_b dout_b VSS 1f   $ wire load estimate
cw_dout   DOUT   VSS 5f   $ wire load estimate, buffer beside the pin
cw_pc     pc     VSS 10f  $ wire load estimate, clock generator to comparator
cw_resetb resetb VSS 10f  $ wire load estimate, four switches
cw_trimp  trimp  VSS 10f  $ wire load estimate, trim DAC to OTA1
cw_trimn  trimn  VSS 10f  $ wire load estimate, trim DAC to OTA1
cw_p1     p1     VSS 20f  $ wire load estimate, phase lines
cw_p1b    p1b    VSS 20f  $ wire load estimate
cw_p1d    p1d    VSS 20f  $ wire load estimate
cw_p1db   p1db   VSS 20f  $ wire load estimate
cw_p2     p2     VSS 20f  $ wire load estimate
cw_p2b    p2b    VSS 20f  $ wire load estimate
cw_p2d    p2d    VSS 20f  $ wire load estimate
cw_p2db   p2db   VSS 20f  $ wire load estimate
.ends modulator
