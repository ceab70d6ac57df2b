Argetta OTA1 noise estimate from .noise
* ---------------------------------------------------------------------------
* noise.sp  OTA1 input-referred thermal density and flicker noise
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so these figures are estimates of
* the OTA alone in its DC operating point, with the trim DAC at 10000.

.include ../circuits/loop_sizes.spice

* Supplies and references
vdd   vdd  0 {vdd}
vcrs  vcrs 0 {vcr}
rcr   vcrs vcr 1k
ibias vdd  ibias 5u

* Bias and trim at 10000
xbias vdd 0 ibias vbn2 vbnc vbpc itrim bias
xtrim vdd 0 vdd 0 0 0 0 itrim trimp trimn trim_dac

* OTA1 with Ci1 and Cs2 as loads
xota vdd 0 sumn sump outp outn vcr ibias vbnc vbpc trimp trimn vcm vcm ota
xcip outp sump sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci1_pf)} l={sqrt(500*ci1_pf)}
xcin outn sumn sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci1_pf)} l={sqrt(500*ci1_pf)}
xcsp outp vcr  sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs2_pf)} l={sqrt(500*cs2_pf)}
xcsn outn vcr  sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs2_pf)} l={sqrt(500*cs2_pf)}

* Bench-only DC servo through a 1e9 s low-pass, closed at DC and open at 4 Hz,
* with the noise input vin in series
eservo  raw   0 outp outn 1
rfilter raw   sweep 1g
cfilter sweep 0 1
vin     drive sweep dc 0 ac 1
esump   sump  vcr drive 0 0.5
esumn   sumn  vcr drive 0 -0.5

.nodeset v(outp)={vcr} v(outn)={vcr}

.control
set num_threads=1

* white density at 1 MHz, where flicker has faded
noise v(outp,outn) vin lin 1 1meg 1meg
setplot noise1
let thermal_nv = 1e9*inoise_spectrum
print thermal_nv

* flicker band of the signal, 4 to 500 Hz
noise v(outp,outn) vin dec 50 4 500
setplot noise3
let flicker_uv = 1e6*inoise_total
print flicker_uv
.endc
.end
