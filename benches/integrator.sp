Argetta OTA1 with CMFB, DC sweep at trim code 10000
* ---------------------------------------------------------------------------
* integrator.sp  OTA1 gain, offset, output common mode, OTA2 common mode
* ---------------------------------------------------------------------------
* The offset is the INP-side summing node (the OTA's INN) minus the INN-side
* one at balance, the sign that the modulator's offset carries.

.include ../circuits/loop_sizes.spice

* Supplies and references
vdd   vdd  0 {vdd}
vcrs  vcrs 0 {vcr}
rcr   vcrs vcr 1k
ibias vdd  ibias 5u

* Bias and trim at 10000
xbias vdd 0 ibias vbn2 vbnc vbpc itrim bias
xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 itrim trimp trimn trim_dac
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* OTA1 with its loads, Ci1 to the summing nodes and Cs2 to Vcr
xota vdd 0 sumn sump outp outn vcr ibias vbnc vbpc trimp trimn vcm vcm ota
xcip outp sump sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci1_pf)} l={sqrt(500*ci1_pf)}
xcin outn sumn sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci1_pf)} l={sqrt(500*ci1_pf)}
xcsp outp vcr  sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs2_pf)} l={sqrt(500*cs2_pf)}
xcsn outn vcr  sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs2_pf)} l={sqrt(500*cs2_pf)}

* Bench-only DC servo on the summing nodes, around Vcr. It closes the loop
* with sweep = Vod + target, so one operating point lands on Vod = -target.
vtarget target 0 0
eservo  sweep target outp outn 1
esump   sump  vcr sweep 0 0.5
esumn   sumn  vcr sweep 0 -0.5

* OTA2 with Ci2 and its load, on its own servo, Vod held at +-0.32 V
xota2 vdd 0 sumn2 sump2 outp2 outn2 vcr vbn2 vbnc vbpc trim2p trim2n vcm2 vcm2 ota
xci2p outp2 sump2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci2_pf)} l={sqrt(500*ci2_pf)}
xci2n outn2 sumn2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci2_pf)} l={sqrt(500*ci2_pf)}
xcl2p outp2 0     sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cl2_pf)} l={sqrt(500*cl2_pf)}
xcl2n outn2 0     sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cl2_pf)} l={sqrt(500*cl2_pf)}
vtarget2 target2 0 0
eservo2  sweep2 target2 outp2 outn2 1
esump2   sump2  vcr sweep2 0 0.5
esumn2   sumn2  vcr sweep2 0 -0.5

* Start Newton near balance, since the servo loop gain is that of the OTA.
.nodeset v(outp)={vcr} v(outn)={vcr} v(sweep)=0
.nodeset v(outp2)={vcr} v(outn2)={vcr} v(sweep2)=0

.control
set num_threads=1

* Each op makes a new plot, so results are carried in variables.
* balance
op
let value = v(sweep)
set balance = "$&value"
let value = 1000*((v(outp) + v(outn))/2 - v(vcr))
echo "$&value" > ocm.txt
let value = 1000*((v(outp2) + v(outn2))/2 - v(vcr))
echo "$&value" > ocm2.txt

* Vod held at +0.4 V, OTA2 at +0.32 V
alter vtarget dc = -0.4
alter vtarget2 dc = -0.32
op
let value = v(sweep)
set sweep_plus = "$&value"
let value = v(outp) - v(outn)
set vod_plus = "$&value"
let value = 1000*((v(outp) + v(outn))/2 - v(vcr))
echo "$&value" >> ocm.txt
let value = 1000*((v(outp2) + v(outn2))/2 - v(vcr))
echo "$&value" >> ocm2.txt

* Vod held at -0.4 V, OTA2 at -0.32 V
alter vtarget dc = 0.4
alter vtarget2 dc = 0.32
op
let value = v(sweep)
set sweep_minus = "$&value"
let value = v(outp) - v(outn)
set vod_minus = "$&value"
let value = 1000*((v(outp) + v(outn))/2 - v(vcr))
echo "$&value" >> ocm.txt
let value = 1000*((v(outp2) + v(outn2))/2 - v(vcr))
echo "$&value" >> ocm2.txt

* figures, gain averaged over the +-0.4 V swing
let gain_db   = 20*log10(abs(($vod_plus - ($vod_minus))/($sweep_plus - ($sweep_minus))))
let offset_mv = 1000*$balance
print gain_db offset_mv
.endc
.end
