Argetta loop capacitors at the corner, from their admittance
* ---------------------------------------------------------------------------
* capacitors.sp  Cs1 and Ci1 of the drawn array, and Cs2, Cd2 and Ci2
* ---------------------------------------------------------------------------
* Each copy of the array sits in phase 2 with every plate at Vcr and one
* plate driven, and each capacitor is read from the current into its summing
* node, so that the plates' parasitics to the substrate drop out and no
* coupling from another driven plate is counted. The second integrator's
* capacitors have the geometry of loop_filter.spice.
.include ../circuits/loop_sizes.spice

* ---------------------------------------------------------------------------
* Array copies in phase 2, driven at SP, OUTP, SN and OUTN
* ---------------------------------------------------------------------------
vdd   vdd   0   {vdd}
vcr   vcr   0   {vcr}
vspa  spa   vcr dc 0 ac 1
vsna  sna   vcr dc 0
vsuma suma  vcr dc 0
vsuna suna  vcr dc 0
vopa  opa   vcr dc 0
vona  ona   vcr dc 0
xa vdd 0 spa sna suma suna opa ona vcr 0 vdd vdd 0 0 vdd capacitor_array
vspb  spb   vcr dc 0
vsnb  snb   vcr dc 0
vsumb sumb  vcr dc 0
vsunb sunb  vcr dc 0
vopb  opb   vcr dc 0 ac 1
vonb  onb   vcr dc 0
xb vdd 0 spb snb sumb sunb opb onb vcr 0 vdd vdd 0 0 vdd capacitor_array
vspc  spc   vcr dc 0
vsnc  snc   vcr dc 0 ac 1
vsumc sumc  vcr dc 0
vsunc sunc  vcr dc 0
vopc  opc   vcr dc 0
vonc  onc   vcr dc 0
xc vdd 0 spc snc sumc sunc opc onc vcr 0 vdd vdd 0 0 vdd capacitor_array
vspd  spd   vcr dc 0
vsnd  snd   vcr dc 0
vsumd sumd  vcr dc 0
vsund sund  vcr dc 0
vopd  opd   vcr dc 0
vond  ond   vcr dc 0 ac 1
xd vdd 0 spd snd sumd sund opd ond vcr 0 vdd vdd 0 0 vdd capacitor_array

* ---------------------------------------------------------------------------
* Second integrator
* ---------------------------------------------------------------------------
vcs2 cs2 0 dc 0 ac 1
vcd2 cd2 0 dc 0 ac 1
vci2 ci2 0 dc 0 ac 1
xcs2 cs2 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs2_pf)} l={sqrt(500*cs2_pf)}
xcd2 cd2 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cd2_pf)} l={sqrt(500*cd2_pf)}
xci2 ci2 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci2_pf)} l={sqrt(500*ci2_pf)}

.control
set num_threads=1
ac lin 1 1k 1k
let scale = 1/(2*pi*1e3)
let cs1p = abs(imag(i(vsuma)))*scale
let ci1p = abs(imag(i(vsumb)))*scale
let cs1n = abs(imag(i(vsunc)))*scale
let ci1n = abs(imag(i(vsund)))*scale
let cs1_f = (cs1p + cs1n)/2
let ci1_f = (ci1p + ci1n)/2
let cs2_f = abs(imag(i(vcs2)))*scale
let cd2_f = abs(imag(i(vcd2)))*scale
let ci2_f = abs(imag(i(vci2)))*scale
print cs1_f ci1_f cs2_f cd2_f ci2_f

* ratio error against the drawn 2/10, the side further off
let error_p = 100*(5*cs1p/ci1p - 1)
let error_n = 100*(5*cs1n/ci1n - 1)
if abs(error_p) > abs(error_n)
  let ratio_error_pct = error_p
else
  let ratio_error_pct = error_n
end
print ratio_error_pct
.endc
.end
