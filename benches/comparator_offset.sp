Argetta comparator input offset, rising staircase of differential input
* ---------------------------------------------------------------------------
* comparator_offset.sp  comparator decision against a slow input staircase
* ---------------------------------------------------------------------------
* The differential input rises by 0.5 mV each clock period, from -10 mV to
* +10 mV about Vcr, and changes while CLK is low. The clock runs at 1 MHz,
* four times the modulator's, which the decision time allows with a wide
* margin. Q is read at the end of each evaluation. Decisions scatter within
* about 5 mV of the threshold at ff_hot, where the simulated regeneration
* from a small input is not reliable, so the staircase reaches well past
* that on both sides.

.param period = 1u
.param first  = -10m
.param rise   = 0.5m

* supply and clock
vdd  vdd  0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
rclk clk_source clk 1k

* staircase, one step a period, a quarter period after CLK falls
binp inp_source 0 v = {vcr} + 0.5*({first} + {rise}*floor(time/{period} - 0.25))
binn inn_source 0 v = {vcr} - 0.5*({first} + {rise}*floor(time/{period} - 0.25))
rinp inp_source inp 5k
rinn inn_source inn 5k

xdut vdd 0 inp inn clk q qb comparator

* output loads
cq  q  0 30f
cqb qb 0 30f

.control
set num_threads=1
save v(q) v(vdd)
tran 1n 41u 0 20n
echo "" > comparator.txt
let index = 0
while index < 41
  let input = -10e-3 + 0.5e-3*index
  let at    = (index + 0.95)*1e-6
  meas tran level find v(q) at=$&at
  let decision = level/v(vdd)[0]
  echo "$&input $&decision" >> comparator.txt
  let index = index + 1
end
.endc
.end
