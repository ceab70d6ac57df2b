Argetta trim DAC alone, differential current at every code
* ---------------------------------------------------------------------------
* trim_steps.sp  trim DAC steps between adjacent codes
* ---------------------------------------------------------------------------

* The bias cell feeds ITRIM from two of its 0.25 uA PMOS units, which copy
* the flat master current, so an ideal 0.5 uA stands in for them. TRIMP and
* TRIMN are the OTA's PMOS mirror diodes, one source-gate voltage below VDD.
* That drop was 1.02 V in an operating point of trim.sp at tt (0.78 V on both
* lines). It gives 0.60 V at ss_cold and 0.96 V at ff_hot, where the whole
* circuit sits at 0.54 V and 1.04 V.
.param vmirror = {vdd - 1.02}

* Supply and reference
vdd   vdd   0     {vdd}
iref  vdd   itrim 0.5u

* Trim DAC, lines held at the mirror voltage
xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 itrim trimp trimn trim_dac
vtrimp trimp 0 {vmirror}
vtrimn trimn 0 {vmirror}

* Code bits, 0 or 1 scaled to the supply
vbit4  bit4  0 0
vbit3  bit3  0 0
vbit2  bit2  0 0
vbit1  bit1  0 0
vbit0  bit0  0 0
etrim4 trim4 0 bit4 0 {vdd}
etrim3 trim3 0 bit3 0 {vdd}
etrim2 trim2 0 bit2 0 {vdd}
etrim1 trim1 0 bit1 0 {vdd}
etrim0 trim0 0 bit0 0 {vdd}

.control
set num_threads=1

* Each line's source returns the current that the DAC sinks from it, so the
* difference I(TRIMP) - I(TRIMN) is i(vtrimn) - i(vtrimp).
let idiff = vector(32)
let code = 0
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vbit4 dc = $&bit4
  alter vbit3 dc = $&bit3
  alter vbit2 dc = $&bit2
  alter vbit1 dc = $&bit1
  alter vbit0 dc = $&bit0
  op

  * results stay in the constant plot, out of reach of the next op
  set run = $curplot
  setplot const
  let idiff[code] = {$run}.i(vtrimn) - {$run}.i(vtrimp)
  let code = code + 1
end

* steps
let steps = vector(31)
let code = 0
while code < 31
  let steps[code] = idiff[code + 1] - idiff[code]
  let code = code + 1
end
let step_mean = mean(steps)
let step_iu = step_mean/(@iref[dc]/7)

* A falling transfer would give ratios near 1 as well, so the ratios are
* printed only for a rising one.
print step_iu
if step_mean > 0
  let step_max_ratio = vecmax(abs(steps))/step_mean
  let step_min_ratio = vecmin(steps)/step_mean
  print step_max_ratio step_min_ratio
else
  echo "the differential current falls with the code"
end
.endc
.end
