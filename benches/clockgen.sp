clockgen testbench, 256 kHz clock, loaded by the loop's switch gates
* ---------------------------------------------------------------------------
* clockgen.sp  non-overlap, lead and phase width of clockgen
* ---------------------------------------------------------------------------
.include ../circuits/loop_sizes.spice

.param wire = 20f

* supply and clock
vdd  vdd  0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 1.948u 3.906u)
rclk clk_source clk 1k

xdut vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pc clockgen

* ---------------------------------------------------------------------------
* Phase line loads
* ---------------------------------------------------------------------------
* Every gate that a line drives in the loop filter and the comparator, at
* the widths of loop_sizes.spice, with the switch channels held at Vcr, and
* the top level's wire estimate on each line. The loads have their own
* supply, so supply_ua is the clock generator's current alone.
vload  load 0 {vdd}
vcr    vcr  0 {vcr}
vinput inp  vcr 1m

* right plates, phase 1
xright1p vcr vcr p1 p1b load 0 switch wn={w_right1} wp={w_right1}
xright1n vcr vcr p1 p1b load 0 switch wn={w_right1} wp={w_right1}
xright2p vcr vcr p1 p1b load 0 switch wn={w_right2} wp={w_right2}
xright2n vcr vcr p1 p1b load 0 switch wn={w_right2} wp={w_right2}

* summing nodes, phase 2
xsum1p   vcr vcr p2 p2b load 0 switch wn={w_sum1n} wp={w_sum1p}
xsum1n   vcr vcr p2 p2b load 0 switch wn={w_sum1n} wp={w_sum1p}
xsum2p   vcr vcr p2 p2b load 0 switch wn={w_sum2}  wp={w_sum2}
xsum2n   vcr vcr p2 p2b load 0 switch wn={w_sum2}  wp={w_sum2}

* left plates, delayed phase 1
xinput   load 0 vcr vcr vcr 0 p1d p1db vcr vcr input_switch
xsample2p vcr vcr p1d p1db load 0 switch wn={w_sample2} wp={w_sample2}
xsample2n vcr vcr p1d p1db load 0 switch wn={w_sample2} wp={w_sample2}
xcd2p    vcr vcr p1d p1db load 0 switch wn={w_cd2} wp={w_cd2}
xcd2n    vcr vcr p1d p1db load 0 switch wn={w_cd2} wp={w_cd2}

* left plates, delayed phase 2
xdac1    load 0 load 0 p2d vcr vcr vcr vcr refdac wn={w_ref1n} wp={w_ref1p}
xdac2    load 0 load 0 p2d vcr vcr vcr vcr refdac wn={w_ref2}  wp={w_ref2}
xvcr2p   vcr vcr p2d p2db load 0 switch wn={w_vcr2} wp={w_vcr2}
xvcr2n   vcr vcr p2d p2db load 0 switch wn={w_vcr2} wp={w_vcr2}

* comparator
xcomp    load 0 inp vcr pc q qb comparator

* top-level wires
cw_p1   p1   0 {wire}
cw_p1b  p1b  0 {wire}
cw_p1d  p1d  0 {wire}
cw_p1db p1db 0 {wire}
cw_p2   p2   0 {wire}
cw_p2b  p2b  0 {wire}
cw_p2d  p2d  0 {wire}
cw_p2db p2db 0 {wire}
cw_pc   pc   0 10f

.tran 0.5n 9u

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* Every crossing starts at -1 and a failed meas leaves it there. If any
* crossing is missing, the timing figures are not printed at all.

* cycle 2: CLK rises at 4.41 us, falls at 6.36 us, rises at 8.31 us
let p1_on   = -1
let p1_off  = -1
let p1b_off = -1
meas tran p1_on   when v(p1)=$&half  rise=1 td=4.35u
meas tran p1_off  when v(p1)=$&half  fall=1 td=6.3u
meas tran p1b_off when v(p1b)=$&half rise=1 td=6.3u

* phase 1 to phase 2
let p1d_off  = -1
let p1db_off = -1
let p2_on    = -1
let p2b_on   = -1
let p2d_on   = -1
let p2db_on  = -1
meas tran p1d_off  when v(p1d)=$&half  fall=1 td=6.3u
meas tran p1db_off when v(p1db)=$&half rise=1 td=6.3u
meas tran p2_on    when v(p2)=$&half   rise=1 td=6.3u
meas tran p2b_on   when v(p2b)=$&half  fall=1 td=6.3u
meas tran p2d_on   when v(p2d)=$&half  rise=1 td=6.3u
meas tran p2db_on  when v(p2db)=$&half fall=1 td=6.3u

* phase 2 to phase 1
let p2_off   = -1
let p2b_off  = -1
let p2d_off  = -1
let p2db_off = -1
let p1_back   = -1
let p1b_back  = -1
let p1d_back  = -1
let p1db_back = -1
meas tran p2_off    when v(p2)=$&half   fall=1 td=8.25u
meas tran p2b_off   when v(p2b)=$&half  rise=1 td=8.25u
meas tran p2d_off   when v(p2d)=$&half  fall=1 td=8.25u
meas tran p2db_off  when v(p2db)=$&half rise=1 td=8.25u
meas tran p1_back   when v(p1)=$&half   rise=1 td=8.25u
meas tran p1b_back  when v(p1b)=$&half  fall=1 td=8.25u
meas tran p1d_back  when v(p1d)=$&half  rise=1 td=8.25u
meas tran p1db_back when v(p1db)=$&half fall=1 td=8.25u

meas tran supply avg i(vdd) from=4.406u to=8.312u

let found = p1_on gt 0 and p1_off gt 0 and p1b_off gt 0 and p1d_off gt 0 and p1db_off gt 0
let found = found and p2_on gt 0 and p2b_on gt 0 and p2d_on gt 0 and p2db_on gt 0
let found = found and p2_off gt 0 and p2b_off gt 0 and p2d_off gt 0 and p2db_off gt 0
let found = found and p1_back gt 0 and p1b_back gt 0 and p1d_back gt 0 and p1db_back gt 0

* slowest switch edge, 10 to 90 %, over every line
* Each line rises and falls once between 4.35 us and the end of the run.
let low  = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
let edge = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db
  let rise_a = -1
  let rise_b = -1
  let fall_a = -1
  let fall_b = -1
  meas tran rise_a when v($line)=$&low  rise=1 td=4.35u
  meas tran rise_b when v($line)=$&high rise=1 td=4.35u
  meas tran fall_a when v($line)=$&high fall=1 td=4.35u
  meas tran fall_b when v($line)=$&low  fall=1 td=4.35u
  let found = found and rise_a gt 0 and rise_b gt rise_a and fall_a gt 0 and fall_b gt fall_a
  let edge = max(edge, max(rise_b - rise_a, fall_b - fall_a))
end

let last1  = max(max(p1_off, p1b_off), max(p1d_off, p1db_off))
let first2 = min(min(p2_on, p2b_on), min(p2d_on, p2db_on))
let last2  = max(max(p2_off, p2b_off), max(p2d_off, p2db_off))
let first1 = min(min(p1_back, p1b_back), min(p1d_back, p1db_back))
let gap    = min(first2 - last1, first1 - last2)
let lead1  = min(p1d_off, p1db_off) - max(p1_off, p1b_off)
let lead2  = min(p2d_off, p2db_off) - max(p2_off, p2b_off)
let lead   = min(lead1, lead2)
let skew   = max(abs(p1_off - p1b_off), abs(p1d_off - p1db_off))
let skew   = max(skew, max(abs(p2_on - p2b_on), abs(p2d_on - p2db_on)))
let skew   = max(skew, max(abs(p2_off - p2b_off), abs(p2d_off - p2db_off)))
let skew   = max(skew, max(abs(p1_back - p1b_back), abs(p1d_back - p1db_back)))

if found
  let gap_ns    = gap*1e9
  let lead_ns   = lead*1e9
  let high1_us  = (p1_off - p1_on)*1e6
  let high2_us  = (p2_off - p2_on)*1e6
  let skew_ns   = skew*1e9
  let edge_ns   = edge*1e9
  print gap_ns lead_ns high1_us high2_us skew_ns edge_ns
end
let supply_ua = -supply*1e6
print supply_ua
.endc
.end
