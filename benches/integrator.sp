Argetta OTA1 with CMFB, DC sweep at trim code 10000
* ---------------------------------------------------------------------------
* integrator.sp  OTA1 and OTA2 gain, offset and output common mode
* ---------------------------------------------------------------------------
* The offset is the INP-side summing node (the OTA's INN) minus the INN-side
* one at balance, the sign that the modulator's offset carries.

.include ../circuits/loop_sizes.spice

* Peak differential swings at the maximum stable input, and the input
* common-mode range as a shift of the summing nodes from Vcr
.param swing1    = 0.45
.param swing2    = 0.5
.param icm_range = 0.1
.csparam swing1    = {swing1}
.csparam swing2    = {swing2}
.csparam icm_range = {icm_range}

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
* vsumcm moves both summing nodes, as the input common mode does in phase 2.
vtarget target 0 0
vsumcm  sumcm  vcr 0
eservo  sweep target outp outn 1
esump   sump  sumcm sweep 0 0.5
esumn   sumn  sumcm sweep 0 -0.5

* OTA2 with Ci2 and its load, on its own servo, Vod held at +-0.32 V
* and at +-swing2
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
set ocm_balance = "$&value"
echo "$&value" > ocm.txt
let value = 1000*((v(outp2) + v(outn2))/2 - v(vcr))
set ocm2_balance = "$&value"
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

* ---------------------------------------------------------------------------
* Swing at the maximum stable input
* ---------------------------------------------------------------------------
echo "$ocm_balance" > swing.txt
echo "$ocm2_balance" > swing2.txt

* Vod held at +swing1, OTA2 at +swing2
let value = -swing1
alter vtarget dc = $&value
let value = -swing2
alter vtarget2 dc = $&value
op
let value = v(sweep)
set sweep_plus = "$&value"
let value = v(outp) - v(outn)
set vod_plus = "$&value"
let value = v(sweep2)
set sweep2_plus = "$&value"
let value = v(outp2) - v(outn2)
set vod2_plus = "$&value"
let value = 1000*((v(outp) + v(outn))/2 - v(vcr))
echo "$&value" >> swing.txt
let value = 1000*((v(outp2) + v(outn2))/2 - v(vcr))
echo "$&value" >> swing2.txt

* Vod held at -swing1, OTA2 at -swing2
let value = swing1
alter vtarget dc = $&value
let value = swing2
alter vtarget2 dc = $&value
op
let value = v(sweep)
set sweep_minus = "$&value"
let value = v(outp) - v(outn)
set vod_minus = "$&value"
let value = v(sweep2)
set sweep2_minus = "$&value"
let value = v(outp2) - v(outn2)
set vod2_minus = "$&value"
let value = 1000*((v(outp) + v(outn))/2 - v(vcr))
echo "$&value" >> swing.txt
let value = 1000*((v(outp2) + v(outn2))/2 - v(vcr))
echo "$&value" >> swing2.txt

let swing_gain_db      = 20*log10(abs(($vod_plus - ($vod_minus))/($sweep_plus - ($sweep_minus))))
let ota2_swing_gain_db = 20*log10(abs(($vod2_plus - ($vod2_minus))/($sweep2_plus - ($sweep2_minus))))
print swing_gain_db ota2_swing_gain_db

* ---------------------------------------------------------------------------
* OTA1 at the ends of the input common-mode range
* ---------------------------------------------------------------------------
* The loop runs over the shift, with the names of the low end's files and
* figures set before it and those of the high end at its bottom.
alter vtarget2 dc = 0
echo > icm_gain.txt
set end = low
set ocm_file = icm_low.txt
foreach sign -1 1
  let value = $sign*icm_range
  alter vsumcm dc = $&value

  * balance
  alter vtarget dc = 0
  op
  let value = 1000*((v(outp) + v(outn))/2 - v(vcr))
  echo "$&value" > $ocm_file

  * Vod held at +swing1
  let value = -swing1
  alter vtarget dc = $&value
  op
  let value = v(sweep)
  set sweep_plus = "$&value"
  let value = v(outp) - v(outn)
  set vod_plus = "$&value"
  let value = 1000*((v(outp) + v(outn))/2 - v(vcr))
  echo "$&value" >> $ocm_file

  * Vod held at -swing1
  let value = swing1
  alter vtarget dc = $&value
  op
  let value = v(sweep)
  set sweep_minus = "$&value"
  let value = v(outp) - v(outn)
  set vod_minus = "$&value"
  let value = 1000*((v(outp) + v(outn))/2 - v(vcr))
  echo "$&value" >> $ocm_file
  let value = 20*log10(abs(($vod_plus - ($vod_minus))/($sweep_plus - ($sweep_minus))))
  set gain_$end = "$&value"
  echo "$&value" >> icm_gain.txt

  set end = high
  set ocm_file = icm_high.txt
end

let icm_low_gain_db  = $gain_low
let icm_high_gain_db = $gain_high
print icm_low_gain_db icm_high_gain_db
.endc
.end
