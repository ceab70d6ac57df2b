Argetta power-up, OTA1 output common mode after the supply ramp
* ---------------------------------------------------------------------------
* powerup.sp  start-up time of the modulator with RESET held
* ---------------------------------------------------------------------------
* Each common mode is read against the Vcr pin just before each clock edge,
* and the time is counted from VDD reaching 1.62 V. Nothing fast is
* measured, so the time step is coarse.
.include ../circuits/loop_sizes.spice
.include ../circuits/integrator.spice
.include ../circuits/first_integrator.spice
.include ../circuits/loop_filter.spice
.include ../circuits/modulator.spice

.param period = 3.90625u
.param ramp   = 2u

* ---------------------------------------------------------------------------
* Supplies and bench references, ramped together
* ---------------------------------------------------------------------------
vdd    vdd    0 pwl(0 0 {ramp} {vdd})
vbench bench  0 pwl(0 0 {ramp} {vdd})
ibias  bench  ibias 5u
vcrs   vcrs   0 pwl(0 0 {ramp} {vcr})
rcr    vcrs   vcr   1k
vrefps vrefps 0 pwl(0 0 {ramp} {vcr+0.3})
rrefp  vrefps vrefp 100
vrefns vrefns 0 pwl(0 0 {ramp} {vcr-0.3})
rrefn  vrefns vrefn 100

* ---------------------------------------------------------------------------
* Input at zero through 5 kohm a side
* ---------------------------------------------------------------------------
vinps inps 0 pwl(0 0 {ramp} {vcr})
rinp  inps inp 5k
vinns inns 0 pwl(0 0 {ramp} {vcr})
rinn  inns inn 5k

* ---------------------------------------------------------------------------
* Clock, RESET held high and pins, trim at 10000
* ---------------------------------------------------------------------------
vclks  clks  0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk   clks  clk 1k
vrsts  rsts  0 {vdd}
rrst   rsts  reset 1k
vshort short 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* ---------------------------------------------------------------------------
* Modulator and DOUT load
* ---------------------------------------------------------------------------
xmod vdd 0 clk inp inn vrefp vrefn vcr ibias trim4 trim3 trim2 trim1 trim0 short reset dout modulator
cdout dout 0 1p

.control
set num_threads=1
save v(vdd) v(vcr) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n) v(xmod.itrim)
tran 10n 40u 0 100n

* VDD and the common-mode error against Vcr for the post-processing
let supply = v(vdd)
let cm_error = (v(xmod.o1p) + v(xmod.o1n))/2 - v(vcr)
wrdata powerup.txt supply cm_error

* OTA2's common mode, and the trim reference against its level at the end
let cm2_error = (v(xmod.o2p) + v(xmod.o2n))/2 - v(vcr)
wrdata powerup2.txt supply cm2_error
let itrim_final = v(xmod.itrim)[length(v(xmod.itrim)) - 1]
let itrim_error = v(xmod.itrim) - itrim_final
wrdata powerup3.txt supply itrim_error
.endc
.end
