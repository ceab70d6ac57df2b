Argetta OTA1 noise estimate from .noise
* ---------------------------------------------------------------------------
* noise.sp  OTA1 input-referred thermal density and flicker noise
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so these figures are estimates of
* the OTA alone in its DC operating point. The trim DAC's halves balance at
* 10000, where noise on its reference cancels, so the figures are taken at
* the worse of the end codes 00000 and 11111.

.include ../circuits/loop_sizes.spice

* Supplies and references
vdd   vdd  0 {vdd}
vcrs  vcrs 0 {vcr}
rcr   vcrs vcr 1k
ibias vdd  ibias 5u

* Bias and trim DAC
xbias vdd 0 ibias vbn2 vbnc vbpc itrim bias
xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 itrim trimp trimn trim_dac
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
etrim4 trim4 0 bit4 0 {vdd}
etrim3 trim3 0 bit3 0 {vdd}
etrim2 trim2 0 bit2 0 {vdd}
etrim1 trim1 0 bit1 0 {vdd}
etrim0 trim0 0 bit0 0 {vdd}

* OTA1 with Ci1 and Cs2 as loads
xota vdd 0 sumn sump outp outn vcr ibias vbnc vbpc trimp trimn vcm vcm ota
xcip outp sump sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci1_pf)} l={sqrt(500*ci1_pf)}
xcin outn sumn sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*ci1_pf)} l={sqrt(500*ci1_pf)}
xcsp outp vcr  sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs2_pf)} l={sqrt(500*cs2_pf)}
xcsn outn vcr  sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cs2_pf)} l={sqrt(500*cs2_pf)}

* Bench-only DC servo through a 1e9 s low-pass, closed at DC and open at 4 Hz,
* with the noise input vin in series
eservo  raw   0 outp outn 1
rfilter raw   sweep 1g
cfilter sweep 0 1
vin     drive sweep dc 0 ac 1
esump   sump  vcr drive 0 0.5
esumn   sumn  vcr drive 0 -0.5

.nodeset v(outp)={vcr} v(outn)={vcr}

.control
set num_threads=1
echo > thermal.txt
echo > flicker.txt

* Each analysis makes new plots, so results are carried in variables.
foreach code 00000 11111
  * bits of the code, read as a decimal number
  let digits = $code
  let bit4 = floor(digits/10000)
  let bit3 = floor(digits/1000) - 10*floor(digits/10000)
  let bit2 = floor(digits/100) - 10*floor(digits/1000)
  let bit1 = floor(digits/10) - 10*floor(digits/100)
  let bit0 = digits - 10*floor(digits/10)
  alter vbit4 dc = $&bit4
  alter vbit3 dc = $&bit3
  alter vbit2 dc = $&bit2
  alter vbit1 dc = $&bit1
  alter vbit0 dc = $&bit0

  * white density at 1 MHz, where flicker has faded
  noise v(outp,outn) vin lin 1 1meg 1meg
  let value = 1e9*inoise_spectrum
  set thermal_$code = "$&value"
  echo "$&value" >> thermal.txt

  * flicker band of the signal, 4 to 500 Hz
  noise v(outp,outn) vin dec 50 4 500
  let value = 1e6*inoise_total
  set flicker_$code = "$&value"
  echo "$&value" >> flicker.txt
end

let thermal_00000_nv = $thermal_00000
let thermal_11111_nv = $thermal_11111
let flicker_00000_uv = $flicker_00000
let flicker_11111_uv = $flicker_11111
print thermal_00000_nv thermal_11111_nv
print flicker_00000_uv flicker_11111_uv
.endc
.end
