===========================================================
Argetta second-order delta-sigma modulator, SKY130
===========================================================

1. Description
==============

Argetta is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the biopotential front end of a wearable patch
chip. It samples at 256 kHz with an oversampling ratio of 256, so its signal
band is 500 Hz, and it runs from 1.62 to 1.98 V over 0 to 70 C on the SKY130
process. Full scale is the 0.6 V differential reference, so -6 dBFS is a
0.3 V peak differential sine. The maximum stable input is -1 dBFS
(section 4).

The loop is a cascade of two delaying integrators with feedback to both
(a1 = b1 = 0.2, a2 = 0.3125, b2 = 0.125), which keeps a2 b1/b2 = 0.5 and a
signal gain of one with both OTAs within about 0.4 V of differential swing
up to the maximum stable input. Each integrator uses one fully
differential cascode-current-mirror OTA with low-voltage cascode mirrors and
an NMOS input pair. The OTA's common-mode feedback is two NMOS differential
pairs that compare each output with Vcr in one stage, Is = 2gm(Vocm - Vcr),
with split tails and a poly resistor between each pair's sources. A StrongARM
comparator with an SR latch quantizes, and reference switches feed the bit
back to both integrators. A 5-bit trim current DAC in OTA1's mirrors cancels
the input offset, and the calibration logic sets its code at start-up with
the input shorted. A decimation filter (section 10) turns the bitstream into
22-bit words at 2 kS/s.

Every figure in this datasheet names the run that made it and whether it
comes from the real-number model, from the schematic, or from extracted
layouts. Four cells are drawn (section 9), the OTA with its CMFB, the first
integrator's capacitor array with its switches, the comparator and the trim
DAC, and every transistor-level bench simulates them extracted.

2. Block diagram
================

::

              VREFP/VREFN                     VREFP/VREFN
                  |                                |
 INP/INN --[input switches]--+--Cs1--+    +--Cs2--+--Cd2--[reference DAC]
 (SHORT: Vcr)  [reference DAC]+      |    |       |
                                [integrator 1]  [integrator 2]--> comparator --> DOUT
                                 OTA1 + CMFB     OTA2 + CMFB      (StrongARM,   buffer
                                   ^   ^                           SR latch)      |
                     TRIM4..0 -> trim DAC  bias <- IBIAS     clock generator <- CLK
                        ^                                                         |
                        +-- calibration logic (SHORT, RESET, TRIM) <-- DOUT ------+

The capacitors are listed below. They and the switch widths are global
parameters in circuits/loop_sizes.spice, which every bench and the model
read.

.. list-table::
   :header-rows: 1

   * - Integrator
     - Sampling
     - DAC
     - Integrating
     - Load
   * - 1
     - Cs1 = 1 pF, shared with the DAC
     - Cs1
     - Ci1 = 5 pF
     - Cs2 and 0.5 pF
   * - 2
     - Cs2 = 0.3125 pF
     - Cd2 = 0.125 pF
     - Ci2 = 1 pF
     - comparator and 0.25 pF

3. Pins
=======

The modulator's pins are listed below. Every supply, reference and bias pin
is driven from outside the IP.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - 256 kHz, 50 % duty, CMOS levels
   * - INP, INN
     - input
     - signal, common mode Vcr, +-0.6 V differential full scale
   * - VREFP, VREFN
     - input
     - Vcr + 0.3 V and Vcr - 0.3 V
   * - VCR
     - input
     - common-mode reference, 0.9 V at every supply
   * - IBIAS
     - input
     - 5 uA into the IP
   * - TRIM4..TRIM0
     - input
     - trim code, offset binary, 10000 injects nothing
   * - SHORT
     - input
     - high connects both sampling inputs to Vcr
   * - RESET
     - input
     - high shorts Ci1 and Ci2
   * - DOUT
     - output
     - bitstream, high for +1, valid a quarter period after the rising CLK
       edge until the next one, from its own buffer, 1 pF load

The calibration logic (rtl/calibration.sv) drives TRIM, SHORT and RESET from
DOUT. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLK
   * - rst
     - input
     - asynchronous reset, active high, released on a clock edge inside
   * - start
     - input
     - raised by the system after the power-up time; the search begins on it
   * - dout
     - input
     - DOUT
   * - trim[4:0]
     - output
     - TRIM4..TRIM0, 10000 in reset
   * - input_short
     - output
     - SHORT, high in reset and during the search
   * - loop_reset
     - output
     - RESET, high in reset and at each step
   * - done
     - output
     - high once the code is set, until rst

4. Operating conditions
=======================

The conditions under which every figure of section 6 holds are listed below.
The benches drive the pins through the source impedances of the last column.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Bench source
   * - Supply VDD
     - 1.62 to 1.98 V
     - ideal, ramped from 0 V
   * - Temperature
     - 0 to 70 C
     -
   * - VCR
     - 0.9 V
     - 1 kohm
   * - VREFP, VREFN
     - VCR + 0.3 V, VCR - 0.3 V
     - 100 ohm each
   * - INP, INN
     - +-0.6 V differential full scale, common mode VCR +- 0.1 V
     - 5 kohm each
   * - IBIAS
     - 5 uA
     - current source
   * - CLK
     - 256 kHz, 5 ns edges
     - 1 kohm
   * - DOUT load
     - 1 pF
     -

Input range. Full scale is +-0.6 V differential (0 dBFS). The maximum
stable input is -1 dBFS, a 0.535 V peak differential sine. It is the largest
level, on a 0.5 dB grid from -6 dBFS, at which the model with each corner's
block figures still reaches the specification's 80 dB in 4 to 500 Hz and
neither integrator reaches its output limit. ``make sndr-sweep`` found
-1 dBFS at all four corners, with 83.9 to 84.3 dB there. At -0.5 dBFS the
SNDR falls to 78.1 to 78.3 dB, as the second integrator's swing grows. Up
to -1 dBFS the model's peak differential swings stay within about 0.4 V:
0.389 V for OTA1 and 0.396 V for OTA2 in the sweep, both at -1 dBFS, and
0.38 to 0.39 V and 0.31 to 0.40 V at -1 dBFS in the ``sndr`` bench of
section 6.
OTA1 is checked at 0.45 V and OTA2 at 0.5 V at every corner (section 6), and
the ``sndr`` bench checks the model's swings at -1 dBFS against them. SNDR
is claimed only up to the maximum stable input.

An input beyond it does not latch the loop. After 1,000 cycles of a DC input
of 1.5 times full scale, the bitstream's 64-cycle running mean returns within
+-0.05 of zero within 113 to 131 cycles in the model at the four corners
(row overload_recovery_cycles, at most 200), and within 116 cycles in one
transistor run at tt (``make overload``), where both integrators sat at
1.76 V through the overload.

The input common-mode range is at least Vcr +- 0.1 V. Only the output common
mode is controlled, so in phase 2 the summing nodes sit at Vcr minus the
input's common-mode shift, and OTA1's gain and output common mode are
checked with both summing nodes moved by 0.1 V either way.

Power-up. The references, VCR and the inputs must not lead VDD: they ramp
with it or after it. Applied ahead of the supply, a reference drives the
unpowered VDD net through the switches' junctions (2.3 mA was measured on an
earlier bench). RESET is held high while VDD ramps. Both OTAs' output common
modes are within 25 mV of Vcr no later than the power-up time of section 6
(row powerup_us and ota2_powerup_us, at most 10 us after VDD reaches
1.62 V), and RESET may then be released on a rising CLK edge. The trim
reference settles within 0.5 mV after 19.2 to 20.0 us, which the calibration
allows for, because its first count begins 18 cycles (70 us) after start.

5. Calibration
==============

The calibration logic nulls the input offset with the input shorted, by a
successive-approximation search on the trim code. A positive offset makes
DOUT count up, and raising the code lowers the offset. The sequence is listed
below. One step is 4,116 cycles, and the whole search 24,701 cycles (96.5 ms
at 256 kHz) from start to done, including the two-flop synchronisers on rst
and start.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Action
   * - Idle
     - until start
     - SHORT and RESET high, code 10000
   * - Trial
     - 1
     - set the trial bit, from TRIM4 down
   * - Reset
     - 2
     - RESET high, both integrators cleared
   * - Wait
     - 16
     - RESET low, the loop settles
   * - Count
     - 4,096
     - DOUT counted up for a one and down for a zero
   * - Decide
     - 1
     - the trial bit is kept if the count is positive
   * - Bracket
     - 4,116
     - after TRIM0, the other code next to the zero crossing is measured,
       and the code with the smaller count magnitude is kept
   * - Done
     -
     - SHORT and RESET low, done high, code held

The residual offset is at most half the largest step between adjacent codes
plus the count's window error, 0.54 Vref/(b1 4096), about 0.4 mV, where
0.54 Vref bounds the first integrator's swing (its peak at -6 dBFS in an
ideal run of the loop).

The logic runs at the modulator's clock. The figures below come from its
benches in one ``make check`` of this version (``logic`` and ``flow``); they
simulate no process corner of the modulator.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Failed cases of the bench around the model
     - 0 of 17 cases, 2 further cases listed as expected misses (offsets of
       +-25 mV beyond the reach)
     - ``logic``, Icarus, model without noise
   * - Unknown outputs after reset
     - 0
     - ``logic``, Icarus
   * - Cells after routing, sky130hd
     - design area 5,300 um2 at 35 % utilization, die 16,068 um2
     - ``flow``, stock OpenROAD flow
   * - Routing, antenna and timing violations
     - 0
     - ``flow``
   * - Setup slack, slow and fast corners, 5 % derate
     - 2902.4 ns and 2904.4 ns
     - ``flow``, OpenSTA on the routed design
   * - Hold slack, slow and fast corners, 5 % derate
     - 0.092 ns and 0.112 ns
     - ``flow``, OpenSTA on the routed design

The slow corner is ss at 1.60 V and -40 C and the fast corner ff at 1.95 V
and -40 C, the libraries nearest to the ends of the supply and temperature
ranges. Over 30 mismatch samples each at ss_cold and ss_hot, the search
around the model, fed with each sample's offsets at all 32 codes, left
-0.80 to 0.97 mV (row cal_offset_mv in section 6).

6. Electrical characteristics
=============================

The table below gives every row of the specification and every row of the
project's own, from one run of ``.ci/run`` (its ``make check``) on a clean
clone of this version. Typical is the tt run, and worst the value with the
least margin to its limit over tt, ss_cold (ss, 1.62 V, 0 C, high R and C),
ss_hot (ss, 1.62 V, 70 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R
and C), or over 30 fixed-seed mismatch samples at ss_cold and ss_hot where
the row asks for them. The source column says whether a figure comes from
the model, from the transistor level with the drawn cells that its bench
holds extracted, or from schematics only. Stretch rows gate nothing.

.. include:: characteristics.rst

The rows are defined in the table below. The specification's rows come
first, then the rows of the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Definition
   * - mean_typical, mean
     - DOUT mean over the 200 cycles from 28 T to 227 T, with RESET
       released on the rising CLK edge at 8 T, +0.3 V differential DC input,
       code 10000 and DOUT loaded with 1 pF, transistor level
   * - power_uw, power_stretch_uw
     - supply power over the same 200 cycles, the 5 uA master current
       included
   * - ota_gain_db, mismatch_gain_db
     - OTA1 DC gain with its CMFB, Ci1 and Cs2 loads, averaged over
       Vod = +-0.4 V
   * - settle_us
     - time from the start of phase 2 to 0.1 % of a 0.3 V output step of
       the first integrator, with the real switches and references; the
       step is that of an input of 1.5 times full scale against the
       opposite reference, since full scale gives only 0.24 V with
       Ci1 = 5 pF
   * - pm_dm_deg, pm_cm_deg, pm2_dm_deg, pm2_cm_deg
     - differential and common-mode phase margins of each integrator by
       double injection, the worse of its two phases
   * - switch_rc_ns
     - largest on-resistance times the capacitor it drives, over 0.6 to
       1.2 V
   * - trim_range_mv, mismatch_trim_range_mv
     - the smaller of -shift(11111) and shift(00000), each shift taken from
       the offset at 10000, so a trim of the wrong sign reads negative
   * - mismatch_ocm_mv
     - OTA1 output common mode minus Vcr, the worst of balance and
       Vod = +-0.4 V
   * - mismatch_offset_mv, offset_sigma_mv
     - OTA1 input offset at code 10000, and its sigma over 30 samples
   * - cal_offset_mv
     - offset left at the code that rtl/calibration.sv chose around the
       model, with the model fed the sample's own offset at all 32 codes,
       measured by DC runs of that sample
   * - sndr_db, sndr_stretch_db
     - model over 65,536 cycles with a -6 dBFS sine at 89.8 Hz, Hann window,
       SNDR in 4 to 500 Hz, with the noise estimate of section 7
   * - model_agreement
     - model mean minus transistor mean over the same 200 cycles of the
       modulator bench's own transistor run, the model started from its
       integrator states at 28 T
   * - logic_failures, logic_unknowns
     - failed cases of the calibration bench around the model, and output
       bits that are X or Z after reset in Icarus
   * - flow_violations, setup and hold slack rows
     - routing, antenna and timing violations of the stock flow on
       sky130hd, and the slack at the slow and fast corners with a 5 %
       derate
   * - sum_error_mv
     - each summing node against Vcr in the stability deck
   * - ota2_ocm_mv
     - OTA2 output common mode minus Vcr at balance and Vod = +-0.32 V
   * - ota_swing_gain_db, ota2_swing_gain_db, mismatch_swing_gain_db
     - each OTA's DC gain averaged over its checked swing of the maximum
       stable input, Vod = +-0.45 V for OTA1 and +-0.5 V for OTA2
   * - ota_swing_ocm_mv, ota2_swing_ocm_mv, mismatch_swing_ocm_mv
     - each OTA's output common mode minus Vcr, the worst of balance and
       its checked swing
   * - icm_gain_db, icm_ocm_mv
     - OTA1's gain over +-0.45 V and its output common mode, the worst of
       balance and +-0.45 V, with both summing nodes at Vcr - 0.1 V and at
       Vcr + 0.1 V, the worse end
   * - stable_input_sndr_db
     - model SNDR in 4 to 500 Hz at the maximum stable input, -1 dBFS, as
       for sndr_db
   * - stable_swing1_margin_v, stable_swing2_margin_v
     - the swing at which the integrator bench checks each OTA, 0.45 V and
       0.5 V, less the model's peak differential swing at -1 dBFS
   * - overload_recovery_cycles
     - cycles, after 1,000 cycles at +0.9 V DC are removed, until the
       64-cycle running mean of the bitstream enters +-0.05 and stays there
       to the end of a 1,000-cycle record, model with noise
   * - ota1_flicker_uv
     - OTA1 input-referred flicker noise in 4 to 500 Hz at ff_hot, the
       worse of codes 00000 and 11111, an estimate from .noise of the OTA in
       its DC operating point
   * - powerup_us, ota2_powerup_us
     - time from VDD reaching 1.62 V on a 2 us ramp, RESET high, until each
       OTA's output common mode stays within 25 mV of Vcr, read before each
       clock edge, so the resolution is half a period
   * - pin_current_ua
     - largest current into VREFP, VREFN, VCR, INP or INN, each averaged
       over one clock period, over the first three periods of the supply
       ramp; the charge that the switches move onto Cs1 returns within the
       period, while current into an unpowered supply does not
   * - cal_step_max_mv
     - largest step between adjacent trim codes of a sample, from its
       offsets at all 32 codes
   * - loop_bit_errors
     - counted cycles of the modulator bench's transistor run in which the
       first integrator moved against the bit that DOUT stored
   * - trim_sign_low, trim_sign_high
     - input-referred offset with the input shorted at codes 00000 and
       11111, each from the bits and the first integrator's change over 20
       cycles, (x1[N] - x1[0] + b1 Vref sum(bit))/(a1 N), resolved to
       better than 0.1 mV; the bar of 12 mV is 0.02 of full scale
   * - clock_gap_min_ns, clock_lead_ns
     - smaller non-overlap gap of the two phases, and the lead of the
       bottom-plate phases, with 20 % margin on the 10 and 5 ns that the
       switches need
   * - comparator_decide_ns, comparator_sign
     - comparator decision time after its clock for 1 mV, and 1 when both
       signs decide correctly, without mismatch; the comparator's own
       offset under mismatch is several millivolts, and the loop shapes it
   * - ota: ota_gain_db
     - the gain row of signoff/ota.toml on the OTA alone, extracted
   * - capacitor_array: array_ratio_error_pct
     - Cs1/Ci1 of the extracted array against its drawn 2/10, in percent,
       for the side further off; each capacitor is read from the current
       into its summing node with one plate driven and the switches in
       phase 2
   * - comparator: comparator_decide_ns
     - the decision time of comparator_decide_ns on the extracted comparator
       alone; it is printed only when both later decisions have the right
       sign, so a wrong sign fails the row
   * - words_sndr_loss_db
     - SNDR of the -6 dBFS record's bitstream minus that of the decimation
       filter's 512 words from the same bits, both in 4 to 500 Hz with a
       Hann window; the filter first runs the record's last 4,096 bits, so
       its words see a periodic input in steady state
   * - logic_words_loss_db
     - the same difference in the logic bench, from the noiseless model at
       that bench's fixed parameters, where it runs in seconds
   * - words_dc_error_pct
     - mean word for +0.3 V DC in, over 128 words, against its ideal of
       half of +full scale, in percent
   * - filter_ripple_db, filter_stop_db
     - largest gain in dB from 0 to 500 Hz, and smallest attenuation from
       1.5 kHz to 128 kHz, of the filter's response at 256 kHz from its
       impulse response, taken with a single +1 bit on a -1 baseline at
       each of the 128 input phases; exact arithmetic, so taken at tt
   * - trim_dac: trim_step_max_ratio
     - largest step of the extracted trim DAC's differential output current
       between adjacent codes over the mean step of the 31, with the trim
       lines held at the OTA's mirror-node voltage and ITRIM at 0.5 uA; the
       bar of 1.2 is the 1.8 mV largest step against the 1.49 mV nominal
       step at ss_cold

7. Noise estimate
=================

ngspice has no periodic noise analysis, so the noise of the modulator is an
estimate. The model adds kT/C of the loop capacitors at the corner's
temperature and capacitance, OTA1's thermal noise sampled in the band of
its phase-2 loop (pi/2 times the loop-gain crossover of the stability deck),
and OTA1's flicker noise as a 1/f source, both with densities from
``.noise`` of OTA1 at the same corner, at the worse of trim codes 00000 and
11111. At code 10000 the trim DAC's halves cancel the noise of their
reference, and the end codes unbalance them most. The table below gives
each source in 4 to 500 Hz at the input, as the ``sndr`` bench printed them
in the ``make check`` of section 6, with the SNDR of the same record without
noise, which holds quantization and distortion.

.. list-table::
   :header-rows: 1

   * - Source, uV rms in band
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - kT/C of Cs1
     - 7.99
     - 7.19
     - 8.06
     - 9.10
   * - OTA1 thermal, sampled
     - 5.90
     - 5.93
     - 5.93
     - 6.67
   * - OTA1 flicker, 4 to 500 Hz
     - 11.04
     - 10.58
     - 11.81
     - 11.80
   * - Quantization and distortion, from the SNDR without noise
     - 2.6 (98.3 dB)
     - 2.2 (99.5 dB)
     - 2.1 (99.9 dB)
     - 2.1 (100.0 dB)
   * - Sum of squares
     - 15.1
     - 14.3
     - 15.6
     - 16.5
   * - SNDR of the record, -6 dBFS
     - 83.5 dB
     - 83.9 dB
     - 82.9 dB
     - 82.6 dB

The sum of squares at ff_hot stands for 82.2 dB, against 82.6 dB from the
record itself. The noise at the worse trim end code costs 0.4 to 0.6 dB
against the former estimate at code 10000 (83.3 to 84.4 dB), because its
flicker is about 10 % and its white density about 10 % higher. OTA1's
sampled thermal noise is within the 6.8 uV that the noise budget gave it,
and so are the flicker and kT/C lines. Flicker is the largest source at
every corner. The 86 dB stretch row is not met at any corner.

8. Typical characteristics
==========================

The curves below were made by ``make plot`` at tt on this version, which
runs each bench into build/plot and draws the PNGs with
scripts/datasheet_plots.py. The spectrum and the SNDR curves come from the
model with its noise estimate, and the other three from the transistor
level with the drawn cells extracted.

.. figure:: spectrum.png

   Output spectrum at -6 dBFS, 89.8 Hz, 65,536 cycles with a Hann window
   (model, ``sndr`` at tt).

.. figure:: sndr_level.png

   SNDR in 4 to 500 Hz against input level up to the maximum stable input,
   of the bitstream and of the decimation filter's words from the same bits
   (model with the filter's RTL, the ``sweep`` bench of ``make plot`` at
   tt). The bitstream's SNDR peaks at 86.8 dB at -2 dBFS and is 83.9 dB at
   -1 dBFS, where the curve ends. The words' SNDR lies 0.01 to 0.07 dB
   above the bitstream's at every level, from 9.4 dB at -80 dBFS to 86.9 dB
   at -2 dBFS.

.. figure:: trim_transfer.png

   Input-referred offset against the trim code, all 32 codes (DC runs of
   ``calibration`` at tt without mismatch). The steps grow towards the ends,
   because the input pair's gm falls as it carries more of the injected
   current.

.. figure:: settling.png

   First-integrator differential output for a 0.3 V phase-2 step, from an
   input of 1.5 times full scale against the opposite reference
   (``settling`` at tt). Charge through Cs1 first kicks the output about
   0.43 V against the step, then the OTA slews and settles.

.. figure:: loop_gain.png

   OTA1 differential loop gain in the hold phase and the integrating phase
   (``stability`` at tt, double injection).

9. Layout
=========

Four cells are drawn in Magic from the kit's device generators, each by its
own script, which reads every size from the cell's schematic and places each
matched group by a written plan. The scripts share a row placer
(scripts/layout_rows.tcl). Each cell's configuration of kind analog found no
DRC error and an LVS match in the ``make check`` of section 6, and extracted
the cell with capacitance only for every bench that holds it. The cells'
sizes, from the same run, are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Width
     - Height
     - Area
   * - OTA with CMFB, both integrators
     - ota_layout.tcl
     - 244.68 um
     - 262.93 um
     - 64,334 um2
   * - First integrator's capacitor array
     - capacitor_array_layout.tcl
     - 178.92 um
     - 166.99 um
     - 29,878 um2
   * - Comparator
     - comparator_layout.tcl
     - 34.12 um
     - 90.76 um
     - 3,097 um2
   * - Trim DAC
     - trim_dac_layout.tcl
     - 263.79 um
     - 125.90 um
     - 33,211 um2

The OTA has a common-centroid input pair with dummies, interdigitated PMOS
mirrors, bottom units interleaved with the CMFB's control diode, the CMFB's
split tails and replicas in one common-centroid row, and the feedforward
capacitors side by side, each group inside a guard ring.

The capacitor array builds Cs1 (2 units), Ci1 (10 units) and the load
(1 unit) of each side from one 0.5 pF MIM unit. The INP side fills the left
half of a 4 by 7 plan and the INN side its mirror image on the right, with
Cs1 and Ci1 centred on their own half, since a1 = b1 is each side's own
Cs1/Ci1, and a ring of dummies with both plates on VSS surrounds the plan.
Top plates run on metal5 to the summing side and bottom plates on metal2,
and no track of one side crosses the other half. Each side's right-plate,
summing and reset switches sit in an NMOS and a PMOS row beside its half.

The comparator's rows are mirror images about one axis, from the
cross-coupled input quad through the SR latch, and every wire of one side
has an exact mirror on the other, with a bulk shield between twin tracks.
Without the shields the extracted comparator showed 1.26 mV of systematic
offset, against 0.006 mV with them at tt.

The trim DAC's 43 unit NMOS (the reference diode, the 31 binary-weighted
units, the fixed unit and the return feed) form one point-symmetric array of
five rows with dummies at the row ends. Bit 0 takes the centre, and every
other group sits in pairs through it, so each bit's centroid is the array's
centre. The steering devices, the inverters and the PMOS returns sit in rows
beside the array, next to the trim lines' spines.

The first integrator's nets, extracted from the array alone (``signoff
extract signoff/argetta.toml capacitor_array`` on this version), are
compared below with the wire loads that the former schematic integrator
carried. The straps between the array and the OTA keep a wire load of 20 fF
on each summing node and 10 fF on each output in circuits/first_integrator.spice
until a top level is drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Former estimate
   * - SUMP to VSS, VDD, VCR, the clocks and SUMN
     - 69 fF (57.8 fF to VSS)
     - 5 fF
   * - XP to VSS, VDD, VCR and the clocks
     - 25 fF
     - 3 fF
   * - SUMP to XP
     - 25.6 fF
     - none
   * - SUMP to SUMN
     - 2.8 fF
     - none

Magic's extraction also puts 24.8 fF between each MIM unit's top and bottom
plates, the metal4 to metal3 overlap across the unit, which the MIM model's
own capacitance already spans. Every unit carries it, so the ratio of
Cs1 to Ci1 holds, and the extracted benches take Cs1 and Ci1 about 5 %
above the schematic's (1.067 and 5.345 pF at tt in the capacitors bench).
The OTA's feedforward capacitors, drawn by the kit's own generator, carry
the same 23 to 24 fF.

The other blocks are schematics, simulated with junction areas and
estimated wire loads, and the calibration logic was placed and routed by
the stock flow (section 5).

.. figure:: ota_layout.png

   OTA with its CMFB (``make plot``).

.. figure:: capacitor_array_layout.png

   First integrator's capacitor array with its switches (``make plot``).

.. figure:: comparator_layout.png

   Comparator (``make plot``).

.. figure:: trim_dac_layout.png

   Trim DAC (``make plot``).

10. Decimation filter
=====================

The decimation filter (rtl/decimator.sv) turns the bitstream into signed
words at 2 kS/s, a decimation by 128. A fifth-order CIC filter decimates by
32 to 8 kS/s, a 21-tap FIR filter decimates by 2 to 4 kS/s and corrects the
droop of the CIC and half-band stages, and a 23-tap half-band filter
decimates by 2 to 2 kS/s. The FIR and half-band sums share one
multiply-accumulate, one tap a clock. Every 64 clocks the FIR's 21 taps
run, and on every second FIR output the half-band's 13 nonzero taps
follow, so a word is ready 37 clocks after its FIR sum starts. The half-band
keeps its even and odd input samples in two polyphase stores of 12 and 6
samples, since the odd taps other than the centre are zero. The sample
stores have no reset. Until a store has filled after reset its unwritten
samples are read as zero, so the words are those of a store reset to zero,
and the reset test sees no unknown output. The
coefficients are generated by scripts/decimator_design.py into
rtl/decimator_coefficients.svh (``make decimator-coefficients``), which
checks the quantized response before it writes them. The stages are listed
below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Rate out
     - Coefficients
     - Registers
   * - CIC, sinc^5, by 32
     - 8 kS/s
     - none
     - 26 bits, wrapping by design
   * - FIR, 21 taps, by 2
     - 4 kS/s
     - 17 bits, sum 2^17
     - 22-bit samples, full scale at 2^20, shared 40-bit accumulator
   * - Half-band, 23 taps, by 2
     - 2 kS/s
     - 17 bits, 13 nonzero
     - 22-bit samples, shared 40-bit accumulator, 22-bit word

The filter shares CLK with the modulator and takes DOUT, 1 as +1 and 0 as
-1. Its reset is asserted asynchronously and released on a clock edge, as
the calibration logic's is. The word is 22-bit two's complement, with
+full scale at +2^20 (1,048,576), so no bitstream can make it wrap, and
VALID is high for one clock with each new word, every 128 clocks. A bit's
largest effect reaches the word 1,143 clocks (4.46 ms) later, the group
delay of 1,101.5 clocks plus the pipeline and the serial sums. Its pins are
listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - modulator clock, 256 kHz
   * - RST
     - in
     - reset, asserted asynchronously, released on a clock edge
   * - DOUT
     - in
     - bitstream
   * - WORD[21:0]
     - out
     - 2 kS/s word, +full scale at +2^20
   * - VALID
     - out
     - one clock high with each new word

The filter's figures come from the ``sndr`` bench of section 6, which runs
the model at each corner's block parameters and feeds its bitstream to the
filter in Icarus, in the clean-clone ``make check`` of section 6. They are
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - SNDR of the words at -6 dBFS, 4 to 500 Hz
     - 83.76 dB at tt, 82.87 to 84.01 dB over the four corners, 0.03 to
       0.06 dB above the bitstream's
   * - Mean word for +0.3 V DC in, against half of +full scale
     - within 0.025 % at the four corners
   * - Passband ripple, 0 to 500 Hz
     - 0.013 dB
   * - Attenuation, 1.5 kHz to 128 kHz
     - 89.9 dB, which the rounding of the samples and words limits (92.8 dB
       in the design script's check of the coefficients)

The filter's gain is shown below, from the impulse response that the
``sndr`` bench takes at tt, with the words rounded as the filter rounds
them. Its highest stopband lobe, at 7.06 kHz, sets the 89.9 dB
attenuation.

.. figure:: filter_response.png

   Gain from the filter's input to its word, both in full-scale units,
   from the impulse response at 256 kHz (RTL in Icarus, ``sndr`` at tt in
   ``make plot``). The inset shows 0 to 500 Hz against the 0.1 dB ripple
   limit, and the dashed line in the stopband is the 80 dB attenuation
   limit.

The filter goes through the stock flow with the calibration logic, as the
logic top (rtl/logic_top.sv, ``make flow``), in the ``flow`` bench of the
clean-clone ``make check`` of section 6. That run routed with no violation
and positive slack at the slow and fast corners with the 5 % derate, in
8,714 cells (taps and the clock tree included) with 83,573 um2 of cells on
a die of 185,714 um2. The filter's sample stores are 858 of the logic's
1,297 flip-flops, each an enable flip-flop without reset. The least slack
is 113 ps of reset removal at the slow corner, from the reset synchroniser
to a CIC register. Synthesis shares the two blocks' reset synchronisers,
which are the same registers.
