Argetta modulator with the input shorted, trim codes 00000 and 11111
* ---------------------------------------------------------------------------
* trimsign.sp  offset falls as the trim code rises, transistors
* ---------------------------------------------------------------------------
* SHORT is high throughout, so only the offset and the trim reach the loop.
* Code 00000 runs from the ramp; RESET is released at 8 T and cycles 12 to
* 31 are counted. At 33 T the code steps to 11111 with RESET high for two
* cycles; after release at 35 T, cycles 39 to 58 are counted. DOUT and the
* first integrator are sampled a quarter period after each rising CLK edge,
* and each window's offset is taken from its bits and the integrator's
* change from its first sample to the one after its last bit. Cycle 32 is
* only that last sample, because RESET clears the integrator at 33 T.
.include ../circuits/loop_sizes.spice
.include ../circuits/integrator.spice
.include ../circuits/first_integrator.spice
.include ../circuits/loop_filter.spice
.include ../circuits/modulator.spice

.param period    = 3.90625u
.param ramp      = 10u
.param start     = {8*period}
.param code_step = {33*period}
.param reference = 0.6
.csparam reference = {reference}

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
vrefps vrefps 0 pwl(0 0 {ramp} {vcr+reference/2})
rrefp  vrefps vrefp 100
vrefns vrefns 0 pwl(0 0 {ramp} {vcr-reference/2})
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
vrsts  rsts  0 pwl(0 {vdd} {start} {vdd} {start+5n} 0 {code_step} 0 {code_step+5n} {vdd} {code_step+2*period} {vdd} {code_step+2*period+5n} 0)
rrst   rsts  reset 1k
vshort short 0 {vdd}
vcode  code  0 pwl(0 0 {code_step} 0 {code_step+5n} {vdd})
rtrim4 code  trim4 1k
rtrim3 code  trim3 1k
rtrim2 code  trim2 1k
rtrim1 code  trim1 1k
rtrim0 code  trim0 1k

* ---------------------------------------------------------------------------
* Modulator and DOUT load
* ---------------------------------------------------------------------------
xmod vdd 0 clk inp inn vrefp vrefn vcr ibias trim4 trim3 trim2 trim1 trim0 short reset dout modulator
cdout dout 0 1p

* ---------------------------------------------------------------------------
* Copy of the array for a1 = b1
* ---------------------------------------------------------------------------
* The copy sits in phase 2 with every plate at Vcr, and Cs1 and Ci1 are read
* in turn from the current into the INP-side summing node. The kit's MIM
* model and the plate wiring move the ratio off 2/10, which would move a
* 20-cycle window's offset.
* The copy has supplies of its own, because the loop's ramp from 0 V holds
* every switch open at the operating point that the AC analysis takes.
vcdd  cap_dd  0   {vdd}
vccr  cap_cr  0   {vcr}
vcsp  cap_sp  cap_cr dc 0 ac 1
vcsn  cap_sn  cap_cr dc 0
vcsum cap_sum cap_cr dc 0
vcsun cap_sun cap_cr dc 0
vcop  cap_op  cap_cr dc 0 ac 0
vcon  cap_on  cap_cr dc 0
xcopy cap_dd 0 cap_sp cap_sn cap_sum cap_sun cap_op cap_on cap_cr 0 cap_dd cap_dd 0 0 cap_dd capacitor_array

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

* loop coefficients, a1 b1 vref
ac lin 1 1k 1k
let sampling = imag(i(vcsum))
set sampling = "$&sampling"
alter @vcsp[acmag] = 0
alter @vcop[acmag] = 1
ac lin 1 1k 1k
let gain = $sampling/imag(i(vcsum))
echo "$&gain $&gain $&reference" > coefficients.txt

save v(dout) v(vdd) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n)
* 50 ns steps as in the modulator deck
tran 2n 234.375u 0 50n

* DOUT as a share of VDD with both integrators for the post-processing
let dout_share = v(dout)/vecmax(v(vdd))
let x1 = v(xmod.o1p) - v(xmod.o1n)
let x2 = v(xmod.o2p) - v(xmod.o2n)
wrdata states.txt dout_share x1 x2
.endc
.end
