Argetta first integrator settling, real phase-2 step with the real switches
* ---------------------------------------------------------------------------
* settling.sp  first integrator output step of 0.3 V, 0.1 % settling
* ---------------------------------------------------------------------------
* An input of 1.5 times full scale (+0.9 V, the overload of the datasheet)
* sampled in phase 1 meets the opposite reference in phase 2, so each left
* plate of Cs1 steps by 0.75 V and the differential output moves by
* Cs1/Ci1 x 1.5 V = 0.3 V. A full-scale input gives only 0.24 V with
* Ci1 = 5 pF. RESET is released on the rising CLK edge at 7 T, 25 us after
* the 2 us ramp and past every power-up figure (the trim reference settles
* last, within 20.0 us), and the step is the phase 2 from 7.5 T to 8 T. The
* run goes on 150 ns past 8 T, so that the delayed phase 2 has fallen at
* ss_cold when the model bench takes the phase window from it.
.include ../circuits/loop_sizes.spice
.include ../circuits/integrator.spice
.include ../circuits/first_integrator.spice
.include ../circuits/loop_filter.spice

.param period = 3.90625u
.param ramp   = 2u
.param drive  = 0.45

* differential plate step of phase 2, for the model bench
.csparam step_drive = {2*drive + 0.6}

* ---------------------------------------------------------------------------
* Supplies and references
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
vinps  inps   0 pwl(0 0 {ramp} {vcr+drive})
rinp   inps   inp 5k
vinns  inns   0 pwl(0 0 {ramp} {vcr-drive})
rinn   inns   inn 5k

* ---------------------------------------------------------------------------
* Clock, reset and the bit, held at -1 for the step
* ---------------------------------------------------------------------------
vclks clks 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk  clks clk 1k
vrsts rsts 0 pwl(0 {vdd} {7*period} {vdd} {7*period+5n} 0)
rrst  rsts reset 1k
xrstb reset resetb vdd 0 inv wn=1 wp=2
eq    q  0 vdd 0 0
eqb   qb 0 vdd 0 1

* ---------------------------------------------------------------------------
* Bias, trim at 10000, clocks and both integrators
* ---------------------------------------------------------------------------
xbias  vdd 0 ibias vbn2 vbnc vbpc itrim bias
xtrim  vdd 0 vdd 0 0 0 0 itrim trimp trimn trim_dac
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pc clockgen
xloop  vdd 0 inp inn vcr vrefp vrefn 0 q qb
+      p1 p1b p1d p1db p2 p2b p2d p2db reset resetb
+      ibias vbn2 vbnc vbpc trimp trimn
+      sum1p sum1n sum1p sum1n cm1 cm1 o1p o1n
+      sum2p sum2n sum2p sum2n cm2 cm2 o2p o2n loop_filter

* ---------------------------------------------------------------------------
* Comparator as the second integrator's load
* ---------------------------------------------------------------------------
xcomp vdd 0 o2p o2n pc dout doutb comparator

* ---------------------------------------------------------------------------
* Time-step hold over the step
* ---------------------------------------------------------------------------
* The run before the step is taken at a coarse time step. This source sets a
* breakpoint every 2 ns from 10 ns before the step, which resolves the 0.1 %
* band as a 1 ns step over the whole run did, in a quarter of the time.
vhold hold 0 pulse(0 1 {7.5*period-10n} 2n 2n 2n 8n)
rhold hold 0 1k

.control
set num_threads=1
save v(o1p) v(o1n)
tran 0.5n 31.4u 0 100n
let output = v(o1p) - v(o1n)
wrdata settle.txt output
.endc
.end
