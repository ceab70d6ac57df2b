Argetta loop capacitors at the corner, from their admittance
* ---------------------------------------------------------------------------
* capacitors.sp  MIM capacitance of Cs1, Ci1, Cs2, Cd2 and Ci2
* ---------------------------------------------------------------------------
* Same geometry as in circuits/integrator.spice and loop_filter.spice.
.include ../circuits/loop_sizes.spice

vcs1 cs1 0 dc 0 ac 1
vci1 ci1 0 dc 0 ac 1
vcs2 cs2 0 dc 0 ac 1
vcd2 cd2 0 dc 0 ac 1
vci2 ci2 0 dc 0 ac 1
xcs1 cs1 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs1_pf)} l={sqrt(500*cs1_pf)}
xci1 ci1 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci1_pf)} l={sqrt(500*ci1_pf)}
xcs2 cs2 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs2_pf)} l={sqrt(500*cs2_pf)}
xcd2 cd2 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cd2_pf)} l={sqrt(500*cd2_pf)}
xci2 ci2 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci2_pf)} l={sqrt(500*ci2_pf)}

.control
set num_threads=1
ac lin 1 1k 1k
let cs1_f = abs(imag(i(vcs1)))/(2*pi*1e3)
let ci1_f = abs(imag(i(vci1)))/(2*pi*1e3)
let cs2_f = abs(imag(i(vcs2)))/(2*pi*1e3)
let cd2_f = abs(imag(i(vcd2)))/(2*pi*1e3)
let ci2_f = abs(imag(i(vci2)))/(2*pi*1e3)
print cs1_f ci1_f cs2_f cd2_f ci2_f
.endc
.end
