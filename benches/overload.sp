Argetta modulator recovery after an input of 1.5 times full scale
* ---------------------------------------------------------------------------
* overload.sp  whole modulator, overload for 1000 cycles, then zero input
* ---------------------------------------------------------------------------
* RESET is released on the rising CLK edge at 8 T with +0.9 V applied. The
* input steps to zero at the start of the phase 2 of cycle 1007, so phase 1
* of cycle 1008 samples zero first. Cycles 1008 to 1407 are counted, DOUT
* sampled a quarter period after each rising CLK edge.
.include ../circuits/loop_sizes.spice
.include ../circuits/integrator.spice
.include ../circuits/first_integrator.spice
.include ../circuits/loop_filter.spice
.include ../circuits/modulator.spice

.param period  = 3.90625u
.param ramp    = 10u
.param start   = {8*period}
.param removed = {1007.5*period}
.param drive   = 0.45

* ---------------------------------------------------------------------------
* Supplies and bench references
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
* Input, +0.9 V differential through 5 kohm a side, then zero
* ---------------------------------------------------------------------------
vinps inps 0 pwl(0 0 {ramp} {vcr+drive} {removed} {vcr+drive} {removed+5n} {vcr})
rinp  inps inp 5k
vinns inns 0 pwl(0 0 {ramp} {vcr-drive} {removed} {vcr-drive} {removed+5n} {vcr})
rinn  inns inn 5k

* ---------------------------------------------------------------------------
* Clock, reset and pins
* ---------------------------------------------------------------------------
vclks  clks  0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk   clks  clk 1k
vrsts  rsts  0 pwl(0 {vdd} {start} {vdd} {start+5n} 0)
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

* ---------------------------------------------------------------------------
* Solver
* ---------------------------------------------------------------------------
* as in the modulator deck (doc/failures.rst 16)
.options klu bypass=1

.control
set num_threads=1
save v(dout) v(vdd) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n)
tran 2n 5.5m 0 50n

* DOUT as a share of VDD, and both integrators, for the post-processing
let dout_share = v(dout)/vecmax(v(vdd))
wrdata dout.txt dout_share
let x1 = v(xmod.o1p) - v(xmod.o1n)
let x2 = v(xmod.o2p) - v(xmod.o2n)
wrdata states.txt x1 x2
.endc
.end
