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
xloop VDD VSS INP INN VCR VREFP VREFN SHORT DOUT qb
+     p1 p1b p1d p1db p2 p2b p2d p2db RESET resetb
+     IBIAS vbn2 vbnc vbpc trimp trimn
+     sum1p sum1n sum1p sum1n cm1 cm1 o1p o1n
+     sum2p sum2n sum2p sum2n cm2 cm2 o2p o2n loop_filter

* ---------------------------------------------------------------------------
* Quantizer
* ---------------------------------------------------------------------------
xcomp VDD VSS o2p o2n pc DOUT qb comparator

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cw_cm1    cm1    VSS 2f   $ wire load estimate
cw_cm2    cm2    VSS 2f   $ wire load estimate
cw_o2p    o2p    VSS 5f   $ wire load estimate
cw_o2n    o2n    VSS 5f   $ wire load estimate
cw_dout   DOUT   VSS 10f  $ wire load estimate, both DACs
cw_qb     qb     VSS 10f  $ wire load estimate, both DACs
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
