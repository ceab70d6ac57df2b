Argetta OTA alone, DC gain and output common mode
* ---------------------------------------------------------------------------
* ota_dc.sp  OTA DC gain with a replica bias
* ---------------------------------------------------------------------------
* The OTA's gate lines come from bench copies of the bias cell's diodes, fed
* by ideal currents at the bench boundary, so that the deck holds no cell
* other than the OTA. The trim lines are left open, which is trim code 10000.

* Supplies and references
vdd   vdd  0 {vdd}
vcrs  vcrs 0 {vcr}
rcr   vcrs vcr 1k

* Replica bias
ibias vdd vbn  5u
ibnc  vdd vbnc 0.5u
ibpc  vbpc 0   1u
xb0a  vbn  vbn  0    0   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9   as=2.9   pd=20.58 ps=20.58
xb0b  vbn  vbn  0    0   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9   as=2.9   pd=20.58 ps=20.58
xb0c  vbn  vbn  0    0   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9   as=2.9   pd=20.58 ps=20.58
xb0d  vbn  vbn  0    0   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9   as=2.9   pd=20.58 ps=20.58
xb0e  vbn  vbn  0    0   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9   as=2.9   pd=20.58 ps=20.58
xb3   vbnc vbnc s3   0   sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xb4   s3   vbnc 0    0   sky130_fd_pr__nfet_01v8 w=0.42 l=6   ad=0.122 as=0.122 pd=1.42  ps=1.42
xb6   vbpc vbpc s5   vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xb5   s5   vbpc vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4   ad=0.244 as=0.244 pd=2.26  ps=2.26

* OTA, common-mode loop closed
xota vdd 0 sumn sump outp outn vcr vbn vbnc vbpc trimp trimn vcm vcm ota

* DC servo on the inputs, around Vcr, as in the integrator deck
vtarget target 0 0
eservo  sweep target outp outn 1
esump   sump  vcr sweep 0 0.5
esumn   sumn  vcr sweep 0 -0.5

.nodeset v(outp)={vcr} v(outn)={vcr} v(sweep)=0

.control
set num_threads=1

* balance
op
let value = 1000*((v(outp) + v(outn))/2 - v(vcr))
set ocm = "$&value"

* Vod held at +0.4 V
alter vtarget dc = -0.4
op
let value = v(sweep)
set sweep_plus = "$&value"
let value = v(outp) - v(outn)
set vod_plus = "$&value"

* Vod held at -0.4 V
alter vtarget dc = 0.4
op
let value = v(sweep)
set sweep_minus = "$&value"
let value = v(outp) - v(outn)
set vod_minus = "$&value"

* figures
let gain_db      = 20*log10(abs(($vod_plus - ($vod_minus))/($sweep_plus - ($sweep_minus))))
let ocm_error_mv = $ocm
print gain_db ocm_error_mv
.endc
.end
