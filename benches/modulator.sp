Argetta modulator, +0.3 V DC input, 200-cycle mean and supply power
* ---------------------------------------------------------------------------
* modulator.sp  whole modulator from a supply ramp, transistor level
* ---------------------------------------------------------------------------
* RESET is held through the ramp and released on the rising CLK edge at 8 T.
* Cycles 8 to 27 are skipped and 28 to 227 counted. DOUT is sampled a
* quarter period after each rising CLK edge, inside phase 1, where the
* comparator's latch has decided and holds.
.include ../circuits/loop_sizes.spice
.include ../circuits/integrator.spice
.include ../circuits/first_integrator.spice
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
* Input, +0.3 V differential through 5 kohm a side
* ---------------------------------------------------------------------------
vinps inps 0 pwl(0 0 {ramp} {vcr+0.15})
rinp  inps inp 5k
vinns inns 0 pwl(0 0 {ramp} {vcr-0.15})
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
* KLU and device bypass cut a whole-loop run from about 780 s to 440 s at tt
* with the same mean and power. Bypass keeps the gate charge of a device
* whose terminals moved by less than the tolerance, so the integrators drift
* by a few uV to 0.2 mV a cycle (0.05 mV at the input, doc/failures.rst 16).
* Looser time-step tolerances lose comparator decisions or DAC bits at some
* corner (reltol 3e-4, trtol 14).
.options klu bypass=1

.control
set num_threads=1
save v(vrefps) v(vrefp) v(vrefns) v(vrefn) v(vcrs) v(vcr) v(inps) v(inp) v(inns) v(inn)
save v(dout) i(vdd) v(vdd)
* 50 ns steps cut the run by a quarter with the same figures
tran 2n 890.625u 0 50n

* average supply power over the 200 counted cycles, master current included
let first = 28*3.90625e-6
let last  = 228*3.90625e-6
meas tran supply_current avg i(vdd) from=$&first to=$&last
let supply_uw = 1e6*vecmax(v(vdd))*(-supply_current + 5e-6)
print supply_uw

* largest current into a reference or input pin during the ramp
* Each pin current is averaged over a clock period, over the first three
* periods (0 to 11.7 us, past the 10 us ramp). The charge that the switches
* move onto Cs1 in each phase returns within the period, while current into
* the unpowered supply through junctions does not.
let into_vrefp = (v(vrefps) - v(vrefp))/100
let into_vrefn = (v(vrefns) - v(vrefn))/100
let into_vcr   = (v(vcrs) - v(vcr))/1000
let into_inp   = (v(inps) - v(inp))/5000
let into_inn   = (v(inns) - v(inn))/5000
let pin_current_ua = 0
foreach pin into_vrefp into_vrefn into_vcr into_inp into_inn
  foreach cycle 0 1 2
    let from = $cycle*3.90625e-6
    let to   = ($cycle + 1)*3.90625e-6
    let period_mean = 1e30
    meas tran period_mean avg $pin from=$&from to=$&to
    let largest = 1e6*period_mean
    if largest > pin_current_ua
      let pin_current_ua = largest
    end
  end
end
print pin_current_ua

* DOUT as a share of VDD for the post-processing
let dout_share = v(dout)/vecmax(v(vdd))
wrdata dout.txt dout_share
.endc
.end
