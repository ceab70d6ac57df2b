Argetta modulator with the input shorted, trim codes 00000 and 11111
* ---------------------------------------------------------------------------
* trimsign.sp  DOUT mean falls as the trim code rises, transistors
* ---------------------------------------------------------------------------
* SHORT is high throughout, so only the offset and the trim reach DOUT.
* Code 00000 runs from the ramp; RESET is released at 8 T, cycles 28 to 127
* are counted. At 128 T the code steps to 11111 with RESET high for two
* cycles; after release at 130 T, cycles 150 to 249 are counted. DOUT is
* sampled a quarter period after each rising CLK edge.
.include ../circuits/loop_sizes.spice
.include ../circuits/integrator.spice
.include ../circuits/loop_filter.spice
.include ../circuits/modulator.spice

.param period = 3.90625u
.param ramp   = 10u
.param start  = {8*period}

* ---------------------------------------------------------------------------
* Supplies and bench references
* ---------------------------------------------------------------------------
* References, Vcr and inputs ramp with VDD. Applied ahead of the supply, a
* reference drives the unpowered VDD net through the switches' junctions.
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
* Input, 0.1 V differential through 5 kohm a side, which SHORT must keep out
* ---------------------------------------------------------------------------
vinps inps 0 pwl(0 0 {ramp} {vcr+0.05})
rinp  inps inp 5k
vinns inns 0 pwl(0 0 {ramp} {vcr-0.05})
rinn  inns inn 5k

* ---------------------------------------------------------------------------
* Clock, reset and pins
* ---------------------------------------------------------------------------
vclks  clks  0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk   clks  clk 1k
vrsts  rsts  0 pwl(0 {vdd} {start} {vdd} {start+5n} 0 {128*period} 0 {128*period+5n} {vdd} {130*period} {vdd} {130*period+5n} 0)
rrst   rsts  reset 1k
vshort short 0 {vdd}
vcode  code  0 pwl(0 0 {128*period} 0 {128*period+5n} {vdd})
rtrim4 code  trim4 1k
rtrim3 code  trim3 1k
rtrim2 code  trim2 1k
rtrim1 code  trim1 1k
rtrim0 code  trim0 1k

* ---------------------------------------------------------------------------
* Modulator and DOUT load
* ---------------------------------------------------------------------------
xmod vdd 0 clk inp inn vrefp vrefn vcr ibias trim4 trim3 trim2 trim1 trim0 short reset dout modulator
cdout dout 0 10f

* ---------------------------------------------------------------------------
* Solver
* ---------------------------------------------------------------------------
* KLU and device bypass cut a whole-loop run from about 780 s to 440 s at tt
* with the same mean and power. Bypass keeps the gate charge of a device
* whose terminals moved by less than the tolerance, so the integrators drift
* by a few uV to 0.2 mV a cycle (0.05 mV at the input, doc/failures.rst 16).
* Looser time-step tolerances lose comparator decisions or DAC bits at some
* corner (reltol 3e-4, trtol 14).
.options klu bypass=1

.control
set num_threads=1
save v(dout) v(vdd)
* 50 ns steps as in the modulator deck
tran 2n 976.5625u 0 50n

* DOUT as a share of VDD for the post-processing
let dout_share = v(dout)/vecmax(v(vdd))
wrdata dout.txt dout_share
.endc
.end
