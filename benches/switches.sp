switches  on-resistance of every switch role over 0.6 to 1.2 V
* ---------------------------------------------------------------------------
* switches.sp  switch on-resistance sweep, all roles
* ---------------------------------------------------------------------------

.include ../circuits/loop_sizes.spice
.include ../circuits/input_switch.spice
.include ../circuits/refdac.spice

* Every role is swept over 0.6 to 1.2 V, including those that sit at 0.9 V or
* at a reference, because a plate passes through the middle of the range while
* it slews. Both terminals follow sw, and the plate side is held 5 mV above it
* by its own sense source, whose current gives R_on. The sweep and sense
* sources are ideal on purpose, because a series resistance would add to the
* reading.

* ---------------------------------------------------------------------------
* Supplies and gate drives
* ---------------------------------------------------------------------------
vdd vdd     0 {vdd}
vhi high_in 0 {vdd}
vlo low_in  0 0
rhi high_in high 1k
rlo low_in  low  1k
vsw sw      0 0.9

* ---------------------------------------------------------------------------
* Integrator 1, left plates of Cs1
* ---------------------------------------------------------------------------
xinput vdd 0 sw sw sw low  high low input_p input_n input_switch
xshort vdd 0 sw sw sw high high low short_p short_n input_switch
vs_input_p input_p sw 5m
vs_input_n input_n sw 5m
vs_short_p short_p sw 5m
vs_short_n short_n sw 5m

xref1_q    vdd 0 high low  high ref1_q_p    ref1_q_n    sw sw refdac wn={w_ref1n} wp={w_ref1p}
xref1_qb   vdd 0 low  high high ref1_qb_p   ref1_qb_n   sw sw refdac wn={w_ref1n} wp={w_ref1p}
vs_ref1_q_p  ref1_q_p  sw 5m
vs_ref1_q_n  ref1_q_n  sw 5m
vs_ref1_qb_p ref1_qb_p sw 5m
vs_ref1_qb_n ref1_qb_n sw 5m

* ---------------------------------------------------------------------------
* Integrator 1, right plate of Cs1 and reset across Ci1
* ---------------------------------------------------------------------------
xright1 sw right1 high low vdd 0 switch wn={w_right1} wp={w_right1}
xsum1   sw sum1   high low vdd 0 switch wn={w_sum1n}  wp={w_sum1p}
xreset1 sw reset1 high low vdd 0 switch wn={w_reset1} wp={w_reset1}
vs_right1 right1 sw 5m
vs_sum1   sum1   sw 5m
vs_reset1 reset1 sw 5m

* ---------------------------------------------------------------------------
* Integrator 2
* ---------------------------------------------------------------------------
xsample2 sw sample2 high low vdd 0 switch wn={w_sample2} wp={w_sample2}
xvcr2    sw vcr2    high low vdd 0 switch wn={w_vcr2}    wp={w_vcr2}
xcd2     sw cd2     high low vdd 0 switch wn={w_cd2}     wp={w_cd2}
vs_sample2 sample2 sw 5m
vs_vcr2    vcr2    sw 5m
vs_cd2     cd2     sw 5m

xref2_q  vdd 0 high low  high ref2_q_p  ref2_q_n  sw sw refdac wn={w_ref2} wp={w_ref2}
xref2_qb vdd 0 low  high high ref2_qb_p ref2_qb_n sw sw refdac wn={w_ref2} wp={w_ref2}
vs_ref2_q_p  ref2_q_p  sw 5m
vs_ref2_q_n  ref2_q_n  sw 5m
vs_ref2_qb_p ref2_qb_p sw 5m
vs_ref2_qb_n ref2_qb_n sw 5m

xright2 sw right2 high low vdd 0 switch wn={w_right2} wp={w_right2}
xsum2   sw sum2   high low vdd 0 switch wn={w_sum2}   wp={w_sum2}
xreset2 sw reset2 high low vdd 0 switch wn={w_reset2} wp={w_reset2}
vs_right2 right2 sw 5m
vs_sum2   sum2   sw 5m
vs_reset2 reset2 sw 5m

* ---------------------------------------------------------------------------
* Capacitor of each role, in F
* ---------------------------------------------------------------------------
.csparam c_cs1    = {1e-12*cs1_pf}
.csparam c_ci1    = {1e-12*ci1_pf}
.csparam c_cs2    = {1e-12*cs2_pf}
.csparam c_cd2    = {1e-12*cd2_pf}
.csparam c_right2 = {1e-12*(cs2_pf + cd2_pf)}
.csparam c_ci2    = {1e-12*ci2_pf}

.control
set num_threads=1
dc vsw 0.6 1.2 0.01

* ---------------------------------------------------------------------------
* Worst R_on times capacitor
* ---------------------------------------------------------------------------
define ron(current) 5m/(abs(current) + 1f)
define larger(a, b) (a + b + abs(a - b))/2

let r_input   = larger(ron(i(vs_input_p)), ron(i(vs_input_n)))
let r_short   = larger(ron(i(vs_short_p)), ron(i(vs_short_n)))
let r_ref1_q  = larger(ron(i(vs_ref1_q_p)), ron(i(vs_ref1_q_n)))
let r_ref1_qb = larger(ron(i(vs_ref1_qb_p)), ron(i(vs_ref1_qb_n)))
let r_ref1    = larger(r_ref1_q, r_ref1_qb)
let r_ref2_q  = larger(ron(i(vs_ref2_q_p)), ron(i(vs_ref2_q_n)))
let r_ref2_qb = larger(ron(i(vs_ref2_qb_p)), ron(i(vs_ref2_qb_n)))
let r_ref2    = larger(r_ref2_q, r_ref2_qb)

let rc_input_ns   = vecmax(r_input)                 * c_cs1    / 1n
let rc_short_ns   = vecmax(r_short)                 * c_cs1    / 1n
let rc_ref1_ns    = vecmax(r_ref1)                  * c_cs1    / 1n
let rc_right1_ns  = vecmax(ron(i(vs_right1)))       * c_cs1    / 1n
let rc_sum1_ns    = vecmax(ron(i(vs_sum1)))         * c_cs1    / 1n
let rc_reset1_ns  = vecmax(ron(i(vs_reset1)))       * c_ci1    / 1n
let rc_sample2_ns = vecmax(ron(i(vs_sample2)))      * c_cs2    / 1n
let rc_vcr2_ns    = vecmax(ron(i(vs_vcr2)))         * c_cs2    / 1n
let rc_cd2_ns     = vecmax(ron(i(vs_cd2)))          * c_cd2    / 1n
let rc_ref2_ns    = vecmax(r_ref2)                  * c_cd2    / 1n
let rc_right2_ns  = vecmax(ron(i(vs_right2)))       * c_right2 / 1n
let rc_sum2_ns    = vecmax(ron(i(vs_sum2)))         * c_right2 / 1n
let rc_reset2_ns  = vecmax(ron(i(vs_reset2)))       * c_ci2    / 1n

* phase 2 on Cs1
let rc_phase2_ns = larger(rc_ref1_ns, rc_sum1_ns)

let rc_ns = larger(rc_phase2_ns, larger(rc_input_ns, rc_short_ns))
let rc_ns = larger(rc_ns, larger(rc_right1_ns, rc_reset1_ns))
let rc_ns = larger(rc_ns, larger(rc_sample2_ns, rc_vcr2_ns))
let rc_ns = larger(rc_ns, larger(rc_ref2_ns, rc_right2_ns))
let rc_ns = larger(rc_ns, larger(rc_cd2_ns, rc_sum2_ns))
let rc_ns = larger(rc_ns, rc_reset2_ns)

print rc_input_ns rc_short_ns rc_ref1_ns rc_right1_ns rc_sum1_ns rc_reset1_ns
print rc_sample2_ns rc_vcr2_ns rc_cd2_ns rc_ref2_ns rc_right2_ns rc_sum2_ns rc_reset2_ns
print rc_phase2_ns
print rc_ns
.endc

.end
