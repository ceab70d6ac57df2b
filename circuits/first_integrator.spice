* ---------------------------------------------------------------------------
* first_integrator.spice  drawn capacitor array with OTA1
* ---------------------------------------------------------------------------
* The ports are those of integrator.spice without the right plates, which
* stay inside the array. The summing-node and output straps between the two
* drawn cells belong to neither, so they keep a wire load until a top level
* is drawn.
.subckt first_integrator VDD VSS SP SN SUMP SUMN GATEP GATEN OUTP OUTN VCR P1 P1B P2 P2B RESET RESETB
+ VBN VBNC VBPC TRIMP TRIMN CMO CMI

* ---------------------------------------------------------------------------
* Capacitors and switches
* ---------------------------------------------------------------------------
xarray VDD VSS SP SN SUMP SUMN OUTP OUTN VCR P1 P1B P2 P2B RESET RESETB capacitor_array

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
* The INP-side summing node (SUMP) drives the OTA's inverting input.
xota VDD VSS GATEN GATEP OUTP OUTN VCR VBN VBNC VBPC TRIMP TRIMN CMO CMI ota

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cw_sump SUMP VSS 20f  $ strap to the OTA gate, wire load estimate
cw_sumn SUMN VSS 20f  $ strap to the OTA gate, wire load estimate
cw_outp OUTP VSS 10f  $ strap from the OTA output, wire load estimate
cw_outn OUTN VSS 10f  $ strap from the OTA output, wire load estimate
.ends first_integrator
