Argetta modulator, +0.3 V DC input, 200-cycle mean and supply power
* ---------------------------------------------------------------------------
* modulator.sp  whole modulator from a supply ramp, transistor level
* ---------------------------------------------------------------------------
* RESET is held through the ramp and released on the rising CLK edge at 8 T.
* Cycles 8 to 27 are skipped and 28 to 227 counted. DOUT is sampled a
* quarter period after each rising CLK edge, inside phase 1, where the
* comparator's latch has decided and holds.
.include ../circuits/integrator.spice
.include ../circuits/modulator.spice

.param period = 3.90625u
.param ramp   = 10u
.param start  = {8*period}

* ---------------------------------------------------------------------------
* Supplies and bench references
* ---------------------------------------------------------------------------
vdd    vdd    0 pwl(0 0 {ramp} {vdd})
vbench bench  0 {vdd}
ibias  bench  ibias 5u
vcrs   vcrs   0 {vcr}
rcr    vcrs   vcr   1k
vrefps vrefps 0 {vcr+0.3}
rrefp  vrefps vrefp 100
vrefns vrefns 0 {vcr-0.3}
rrefn  vrefns vrefn 100

* ---------------------------------------------------------------------------
* Input, +0.3 V differential through 5 kohm a side
* ---------------------------------------------------------------------------
vinps inps 0 {vcr+0.15}
rinp  inps inp 5k
vinns inns 0 {vcr-0.15}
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
cdout dout 0 10f

.control
set num_threads=1
save v(dout) i(vdd) v(vdd)
* 50 ns steps cut the run by a quarter with the same figures; a trtol of 14 or more upsets the mean at ff_hot
tran 2n 890.625u 0 50n

* average supply power over the 200 counted cycles, master current included
let first = 28*3.90625e-6
let last  = 228*3.90625e-6
meas tran supply_current avg i(vdd) from=$&first to=$&last
let supply_uw = 1e6*vecmax(v(vdd))*(-supply_current + 5e-6)
print supply_uw

* DOUT as a share of VDD for the post-processing
let dout_share = v(dout)/vecmax(v(vdd))
wrdata dout.txt dout_share
.endc
.end
