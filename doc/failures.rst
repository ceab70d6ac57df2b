========================
Argetta design failures
========================

Each design failure is kept here with its cause and its fix. Figures come
from schematic runs of the bench named in each entry, unless the entry names
the extracted OTA.

1. Collapsed OTA in a unity-feedback operating point
====================================================

A DC deck that tied each OTA output to its own input found every device off:
outputs and inputs at 30 mV and no tail current. With the inputs at the
outputs, an input pair that is off gives no mirror current, which holds the
outputs low, so the state is consistent. Benches now hold the summing nodes
around Vcr with a bench-only DC servo (``integrator``, ``trim``, ``noise``) or
start Newton with nodesets at Vcr (``stability``). The modulator starts from
a supply ramp with RESET high, and it came up and counted at all four corners
(``modulator``). Whether a modulator could stay in the collapsed state after a
different start was not simulated.

2. Width bins in a mirror ratio
===============================

The first OTA bottom devices (W = 8 um) carried 12 % more than twice the CMFB
diode (W = 4 um), because the kit's models change parameters between width
bins. The CMFB had to absorb the difference, and the output common mode sat
63 mV from Vcr (``integrator``). Every ratioed device is now a repeated unit
(bias units W/L = 2/2, bottom devices two copies of the CMFB diode), and the
error fell to a few mV.

3. Drain-voltage mismatch in the CMFB
=====================================

With matched devices the common mode was still 7.7 mV off at balance. The CMFB
diode sat at VGS while the bottom devices sat below their cascodes, and the
Vcr halves of the pairs drained to VDD while the output halves drained into a
diode. The control diode got its own cascode and the Vcr halves a dummy
diode, and the balance error fell to 1.6 mV (``integrator``, tt).

4. Trim DAC standing current
============================

Every code sinks 16 units from each trim line. The first DAC left that
current in the OTA's mirrors, about 0.6 uA a side, and the output common mode
moved by 130 mV. A PMOS copy of 16 units now returns the standing current to
each line, and the DAC no longer moves the common mode.

5. Trim unit geometry
=====================

A unit of L = 67 um has no model in the kit (``could not find a valid
modelname``; the nfet bins stop at L = 20 um). A stack of three 20 um devices
failed its operating point at ss_cold. The unit is now one W/L = 4/20 device
in weak inversion, with 80 um2 of gate for about 1 % matching.

6. Trim reach twice the target
==============================

The first trim reached 47 mV with a 2.8 mV step (``trim``, tt), because OTA1's
input pair gives about 55 uS, not the 110 uS of the first estimate. The
reference was reduced to 0.25 uA over seven units, for 24.6 mV of reach and
1.6 mV steps at tt and 22.4 to 27.6 mV over the corners.

7. OTA2 hold-phase margin
=========================

OTA2 drives only the comparator in its hold phase and had 54.8 degrees of
differential margin (``stability``, tt). A 0.25 pF MIM load on each output
raised it to 72.7 degrees.

8. A second common-mode loop through the summing nodes
======================================================

With the summing nodes floating, a probe at the CMFB output read a loop gain
of -22 at low frequency. The output common mode reaches the OTA gates through
Ci, and the tail's output conductance turns that into a common-mode output
current of the same sign. That local positive loop has a gain estimated by
hand at several tens.
The closed loop is stable, because the CMFB loop gain is larger, but the loop
opened at the probe has a right-half-plane pole and its Bode margin means
nothing. The stability deck now takes the CMFB margin with the summing nodes
held at Vcr for AC, which is the usual definition of that loop.

9. OTA1 hold-phase margin at ss_cold
====================================

The first whole run gave OTA1 46.6 degrees of differential margin in its hold
phase at ss_cold (``stability``), with the crossing at 32 MHz, close to the
mirror poles. A 0.5 pF MIM load on each output of OTA1 brought the crossing
to 14 MHz and the margin to 71.3 degrees, while settling at ss_cold went from
0.43 to 0.49 us (``settling``).

10. Output common mode under mismatch
=====================================

The 30-sample mismatch runs at ss_cold and ss_hot put the output common mode
between -72 and 106 mV of Vcr, against +-25 mV (``integrator``). The degenerated
pairs that make the CMFB linear over the swing also make its common-mode
transconductance about I/0.38 V, so a few percent of current mismatch in the
PMOS mirrors, the bottom devices and the split tails moves the common mode by
tens of mV. The row stood open in ``signoff/pending`` until the CMFB and its
tails were reworked for matching (entry 11).

11. Output common mode under mismatch, three attempts
====================================================

The first CMFB sensed the output halves of its pairs through a PMOS diode and
copy, which must run in weak inversion to leave the pairs their drain
headroom, so a few percent of current error reached the common mode. Three
recorded attempts followed, each judged by ``integrator`` at ss_cold with 30
fixed-seed samples (schematic).

The first attempt moved the sensing to the Vcr halves. A fixed PMOS source of
three tail units feeds VCM, the Vcr halves take two, and the control diode
gets the rest, so the PMOS devices carry no signal and can run in strong
inversion. Bias units grew to W/L = 8/8, OTA2 went to the density of OTA1 and
the input pair to 96/1.5. The sigma fell from 43 to 9.3 mV (-22.8 to
15.1 mV), but the nominal error reached -14.1 mV at ff_hot, because the
replica units drained at the PMOS gate voltage while the split tails drained
at the pair sources.

The second attempt put each replica unit under a copy of a Vcr pair half and
gave the PMOS diode and source low-voltage cascodes on VBPC, so every copied
device sees the drain voltage of its original. The nominal error came within
2.5 mV at every corner, at balance and at Vod = +-0.4 V, and the sigma was
8.5 mV (-14.5 to 12.0 mV).

The third attempt narrowed the linear range (res_high_po l = 300 to 150 um,
sigma 8.5 to 5.9 mV; l = 100 um gave 6.2 mV, as the pairs run out of range at
Vod = +-0.4 V) and made the control diode and bottom units W/L = 2/8 (5.5 mV).
The 200-sample run at ss_cold gave a sigma of 5.3 mV, from -14.6 to 11.2 mV.
A wider PMOS mirror (48/1.5) took the sigma to 5.3 mV over 30 samples but
pm_dm_deg to 60.4 degrees at ss_cold, so the mirrors stay at 32/1.

12. OTA2 common-mode margin at full current
===========================================

At a third of OTA1's current, OTA2's CMFB range falls to about 0.19 V against
its +-0.16 V swing. OTA2 now runs at OTA1's density, which restores the range
but tripled its common-mode loop gain: pm2_cm_deg fell to 39.9 degrees at
ff_hot with the crossing at 3.0 MHz, and to 28.2 degrees once the linear
range was narrowed (``stability``). The pole of the control diode node sits
near 6 MHz. A load of 1 pF on OTA2 only reached 44 degrees. Two 0.5 pF MIM
capacitors from the outputs to VCM put a zero on that pole, and the margins
became 66.8 (OTA1) and 67.4 (OTA2) degrees at ff_hot.

13. Common mode at power-up
===========================

After a 2 us supply ramp the trim DAC's PMOS return of the standing current
(W/L = 4/20 units, 720 um2 of gate) was pulled down by four 36 nA units and
came up about 10 us after the sinks, so OTA1's output common mode rose by up
to 139 mV and the ``powerup`` bench gave 22.0 us at ss_cold on the earlier
circuits. The return units are now W/L = 1/5, so their gate line follows
ITRIM, and ``powerup`` gave 3.4 us at ss_cold on the reworked OTA
(extracted). The 200-sample common-mode sigma went from 5.30 to 5.43 mV
(schematic), since the return's mismatch reaches the common mode.

14. Common-mode sigma above the aim
===================================

The 200-sample run at ss_cold (``make mismatch``) gave a sigma of 5.43 mV on
the schematic and 5.56 mV on the first extracted layout, above the 5.5 mV
aimed at. Bias units of W/L = 10/10 in place of 8/8 gave 5.14 mV on the
schematic but 5.98 mV on two extracted sets of 200 (seeds from 1 and from
1000), and the 8/8 layout gave 6.07 mV on the second set. A sigma estimated
from 200 samples has a standard error of 5 %, and every device added to the
netlist reassigns the random draws that follow it, so these figures scatter
by about 10 % between versions. The final circuit gave 5.70 mV extracted and
5.73 mV on the schematic. The aim was not met here, and the 60-sample row
held with its largest sample near half the limit. Entry 19 meets it.

15. Trim reference ratio
========================

With the bias copies redrawn as PMOS units of 0.25 uA each, one unit for
ITRIM halved the reach to 10.4 mV at ss_cold (``trim``), although the former
W/L = 1/2 device was meant to carry the same 0.25 uA against the 4/2 diode.
The narrow device had carried about twice its nominal share. ITRIM is now
two units, which gave 21.0 mV at ss_cold, and the units grew to W/L = 4/16,
so that the 30 mismatch samples at ss_cold reach at least 20.4 mV (both with
the extracted OTA).

16. Whole-loop run time above its aim
=====================================

The whole-modulator deck took about 960 s at tt in ``make check``, against an
aim of about 450 s, and the agreement bench runs it once more at every
corner. Single runs at tt, with other runs sharing the machine, were timed
on copies of the deck, and every copy was checked cycle by cycle: the first
integrator's step at each counted cycle must carry the sign that the stored
bit gives it, and DOUT must carry the sign of the second integrator's output.
The attempts are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run time at tt
     - Bits
   * - Reference, reltol 1e-4 (the configuration's), default trtol
     - 779 s
     - clean at tt, ss_cold and ff_hot, mean 0.49
   * - KLU
     - 658 s
     - clean at tt, mean 0.49
   * - KLU, reltol 2e-4
     - 549 s
     - clean at tt
   * - KLU, reltol 3e-4
     - 457 s
     - three decisions against the sign of a 10 to 16 mV input at tt
   * - KLU, reltol 5e-4, or reltol 1e-3
     - 355 s, 232 s
     - 20 to 37 wrong decisions, and a mean of 0.77 at tt with 5e-4
   * - KLU, trtol 14
     - 522 s
     - clean at tt, but at ff_hot the DAC took the bit against the stored
       one in some cycles, after a second decision at the falling clock
       edge, and the mean fell to 0.45
   * - KLU, trtol 25
     - 403 s
     - mean 1.00 at tt
   * - KLU, device bypass
     - 440 s
     - clean at tt and ff_hot, mean 0.49 and 0.50, power within 0.01 %

The comparator and its latch need the reference tolerances, so the decks
keep them. The agreement bench now prints the count of cycles whose
integrator step goes against the bit (row loop_bit_errors of the project's
own), so that a simulation that loses bits fails instead of passing on a
wrong mean.

Device bypass leaves the tolerances alone and skips the evaluation of a
device whose terminal voltages moved by less than them. With KLU it took the
deck from 731 s (``signoff sim`` at tt) to 440 s at tt, and from 624 to 432 s
at ff_hot, in single runs of copies of the deck with the integrator states
saved. A bypassed device keeps its old gate charge, so a little charge goes
missing on the summing nodes. Against the same deck without bypass, the
first integrator drifted by 0.01 mV a cycle (tt, first 48 cycles) and
0.013 mV a cycle (ff_hot, whole run), which is 0.05 mV referred to the
input. The second drifted by 0.2 and 0.07 mV a cycle, inside the loop and,
by hand, about as much as the leak that its OTA's finite gain gives. The
bits were the same up to cycle 86 at ff_hot and then took a different but
equally valid path. The means (0.49 at tt, 0.50 at ff_hot) and the supply
power (113.08 and 127.53 uW) were unchanged. Both whole-loop decks now use
bypass, and the agreement runs check every counted cycle at the four
corners. In the clean-clone ``make check`` that followed, with eight runs
sharing the cores, the deck took 555 to 605 s at the four corners and the
whole check 29.6 minutes, against 37 minutes before.

17. Trim transfer taken as a sum of bit shifts
==============================================

The calibration bench first measured the offset at 00000, at 10000 and at
10000 with each lower bit set, and built every other code as a sum of those
shifts. At ss_hot that gave a 2.29 mV step at midscale, where the trim bench
measures 1.65 mV directly between 01111 and 10000 (``calibration`` and
``trim`` at ss_hot, extracted OTA). The input pair carries the injected
current as an imbalance, and its gm falls with the imbalance, so the shifts
of the lower bits are larger with the MSB clear than with it set. The
calibration, agreement and SNDR benches now measure the offset at all 32
codes, and the model reads that table. The largest step over the 30 samples
at ss_hot then came to 1.78 to 1.89 mV.

18. Comparator decisions near its threshold at ff_hot
=====================================================

The first comparator-offset deck raised the input from -2.4 to +2.3 mV in
0.1 mV steps and read each decision. At tt the decisions scattered between
-0.8 and +1.5 mV, and at ff_hot even the ends of the staircase came out
wrong, so the measurement failed (``sndr`` at ff_hot). With the input raised
from -10 to +10 mV in 0.5 mV steps, the decisions at ff_hot still scatter
between -5.5 and +5 mV, while the comparator bench decides 1 mV of either
sign correctly. The StrongARM regenerates from a nearly balanced state, and
the simulated decision at a few mV follows the simulator's tolerances as
much as the input (``doc/failures.rst`` 16). The deck now spans +-10 mV, and
the offset is taken where the count of low decisions would put a clean step.
Inside the loop such scatter acts as a few mV of noise at the comparator,
which the two integrators shape out of the signal band.

19. Common-mode sigma budget
============================

The common-mode sigma of entry 14 was split by device at ss_cold on the
schematic. A copy of the ``integrator`` deck, outside the project, put a
zero-volt source in series with every MOS gate of OTA1, its CMFB, the bias
cell and the trim DAC, and stepped each source by plus and minus one sigma of
the kit's threshold mismatch, A_VT/sqrt(WL), with everything else nominal.
The root-sum-square of the steps was 4.09 mV at balance and 5.11 mV at
Vod = +-0.4 V. The 200 samples of the same circuit (``make mismatch`` with
``--schematic``) gave 4.19 mV at balance and 5.26 mV at Vod = -0.4 V, so the
steps account for the sampled sigma. The reported figure is the worst of the
three points of each sample, whose sigma of 5.73 mV is about 1.1 times that
of one point. The split is listed below, as the share of the variance.

.. list-table::
   :header-rows: 1

   * - Device group
     - Balance
     - Vod = -0.4 V
   * - PMOS mirrors and cascodes xmp1 to xmp8
     - 2.55 mV, 39.1 %
     - 3.21 mV, 39.4 %
   * - CMFB PMOS diode and source units xpr, xps, with cascodes
     - 1.94 mV, 22.5 %
     - 2.43 mV, 22.7 %
   * - CMFB replica tails xr and their pair copies xrc
     - 1.46 mV, 12.7 %
     - 1.83 mV, 12.8 %
   * - CMFB control diode xnd and its cascode xnc
     - 1.30 mV, 10.1 %
     - 1.63 mV, 10.2 %
   * - CMFB split tails xt1 to xt4
     - 1.03 mV, 6.4 %
     - 1.25 mV, 6.0 %
   * - Trim DAC PMOS return (its diode xpd alone 1.17 mV at -0.4 V)
     - 1.00 mV, 6.0 %
     - 1.26 mV, 6.1 %
   * - CMFB pairs xm1 to xm4
     - 0.49 mV, 1.4 %
     - 0.49 mV, 0.9 %
   * - Bottom units and their cascodes
     - 0.46 mV, 1.3 %
     - 0.58 mV, 1.3 %
   * - OTA tail units
     - 0.30 mV, 0.5 %
     - 0.37 mV, 0.5 %
   * - Trim DAC units at 10000, its diode units and steering
     - 0.06 mV, under 0.1 %
     - 0.07 mV, under 0.1 %
   * - Bias cell, every device
     - 0.01 mV, under 0.1 %
     - 0.01 mV, under 0.1 %
   * - OTA input pair, CMFB dummy branch
     - 0.04 mV, under 0.1 %
     - 0.04 mV, under 0.1 %

The bias cell does not count, because every current of the chain is a ratio
taken from its lines. Outside the OTA only the trim DAC's return counts, and
without it the sigma would still be about 5.55 mV. The master diode sets the
pairs' linear range through the tail current, and the steps with four or six
master units (OTA1 at 1.25 or 0.83 times its current) gave 5.24 and 5.30 mV
at Vod = -0.4 V, against 5.11 mV. The aim therefore needs the CMFB.

The attempts are listed below, each a 200-sample run at ss_cold on the
schematic with the seeds of ``make mismatch``. None adds or removes a device,
so every sample keeps its draws.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sigma
     - Range
     - Other effect
   * - Reference
     - 5.73 mV
     - -15.6 to 11.2 mV
     -
   * - Trim return units 2/10 in place of 1/5
     - 5.66 mV
     - -15.0 to 10.7 mV
     - 13.7 us of ``powerup`` at ss_cold with the 20/20 units below
   * - CMFB PMOS units 20/20, xpd left at 12/2
     - 5.02 mV
     - -17.4 to 8.0 mV
     - nominal error -5.4 mV at tt and -6.9 mV at ff_hot
   * - CMFB PMOS units 20/20, xpd 6/2
     - 5.24 mV
     - -14.9 to 10.4 mV
     - OTA2 power-up 9.45 us at ss_cold (40/20 gave 11.4 us)
   * - CMFB PMOS units 10/20, xpd 3/2
     - 5.31 mV
     - -14.2 to 11.2 mV
     - power-up unchanged
   * - The same, trim return units 0.5/10
     - 5.22 mV
     - -12.5 to 11.3 mV
     - power-up unchanged, kept
   * - CMFB PMOS units 14/20, xpd 4.2/2, trim return units 0.5/10
     - 5.19 mV
     - -13.1 to 10.9 mV
     - drawn and extracted, 5.07 mV, but OTA2 power-up 9.21 us at ss_cold

Gate area on the PMOS gate line slows it at power-up, because only the
replica current charges it. The 14/20 units, drawn and extracted, took
OTA2's power-up at ss_cold from 7.5 to 9.21 us against the 10 us row, so the
units keep their former 200 um2 and run at W/L = 10/20 instead, where their
gm/I is lower and a threshold error moves less of their current. The trim
return kept its 5 um2 of gate for the same reason. xpd keeps the W/L of
three source units, because its current sets the dummy node that the output
halves of the pairs drain into. The larger overdrive lowers the PMOS gate
line, so the replica copies xrc run nearer triode, and the replica tails
still drain within 10 mV of the split tails (schematic, 14/20 units).

The checks of the final sizes, with the OTA drawn and extracted, are listed
below. Each is a single ``signoff sim`` run of the bench at the corner named.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Limit
   * - ``signoff run signoff/ota.toml``
     - DRC clean, LVS match, 64,334 um2 (41,907 um2 before, the longer
       PMOS units widen their row)
     -
   * - ``make mismatch``, 200 samples at ss_cold
     - sigma 4.99 mV, from -13.7 to 10.4 mV
     - aim at most 5.5 mV
   * - ``powerup`` at tt, ss_cold, ss_hot, ff_hot
     - powerup_us 3.70, 3.55, 3.41, 3.86 us; ota2_powerup_us 7.72, 7.49,
       7.50, 7.88 us
     - at most 10 us
   * - ``stability`` at ff_hot
     - pm_dm_deg 67.4, pm_cm_deg 67.1, pm2_dm_deg 73.4, pm2_cm_deg 68.9 deg,
       sum_error_mv -1.32 mV
     - at least 55 deg, +-10 mV
   * - ``integrator`` at tt, ss_cold, ss_hot, ff_hot
     - gain_db 75.4, 78.5, 76.4, 71.8 dB; ocm_error_mv -1.64, 1.05, -1.00,
       -2.12 mV; ota2_ocm_error_mv -1.89, -1.09, -1.48, -2.42 mV
     - at least 60 dB, +-25 mV
   * - ``integrator``, 30 samples at ss_cold and ff_hot
     - ocm_error_mv from -9.9 to 9.0 mV and from -10.4 to 6.4 mV, offset_mv
       from -2.1 to 5.4 mV
     - +-25 mV, +-20 mV
   * - ``settling`` at ss_cold
     - settle_us 0.594 us
     - at most 1.5 us
   * - ``trim`` at ss_cold
     - range_mv 21.0 mV, 30 samples from 20.35 to 21.43 mV
     - at least 20 mV
   * - ``noise`` at ff_hot
     - flicker_uv 10.75 uV
     - at most 14 uV

The supply power at tt rose from 113.1 to 114.5 uW in the ``make check`` of
this version, still under the 120 uW stretch row. Which of the resized
devices draws the extra 0.8 uA was not traced.

20. Sampled thermal noise from the step's tail
==============================================

The model took the band of OTA1's sampled thermal noise as 1/(4 tau), with
tau from the settling step's first entries into 3 % and 0.3 % of its end.
After the CMFB resize of entry 19 the step overshot by 0.2 % (0.017 %
before), so its first entry into the 0.3 % band was the crossing of the
final value, tau fell from 13.0 to 6.4 ns, and the ``sndr`` bench at tt
gave 81.4 dB with 13.5 uV of thermal noise, against 82.8 dB and 9.5 uV
before, for the same noise density (34.6 and 34.8 nV/rtHz, ``noise`` at
tt) and the same settling. Neither figure measured the band. The tail
between 3 % and 0.3 % is the end of slewing, not a small-signal pole.

The band now comes from the loop itself. The ``sndr`` bench runs the
stability deck and takes the crossover of OTA1's differential loop gain in
phase 2, and the model samples the white density with tau = 1/(2 pi fc).
This gave 40 ns at tt, 32 ns at ss_cold and 41 ns at ff_hot, and the
sampled thermal noise at ff_hot fell from 10.8 to 6.1 uV (``sndr`` at
ff_hot, extracted OTA), within the 6.8 uV of the noise budget. The step's
tau still sets the model's settling, where it makes no difference within
the 1.9 us of phase 2.

21. Gain sweep under the run folder's simulator setting
========================================================

The model's gain against swing came first from DC sweeps of the integrator
bench's servo targets. Alone, the sweep of both OTAs took 4 s. Under
``signoff``, whose run folders set ngspice's HSPICE-compatible behaviour
(``ngbehavior=hsa``), every point of a DC sweep needed dynamic gmin stepping
(196 of 194 points for one OTA), and the gains deck took about 3 minutes at
tt. A calibration sample went from 17 s to 184 s, which over its 60 samples
alone would have cost three CPU hours. Sweeping out from balance did not
help. Each target is now ramped from balance in a transient over 4 s, which
moves the outputs at 0.5 V/s, so the table is a DC sweep in effect. Against
the DC sweep, the input at each output level agreed within 0.3 % from 0.2 to
1.6 V, and both OTAs take 4 s again.

22. Clock gap under its margin at ff, 1.98 V and 0 C
=====================================================

The non-overlap gap comes from two long-channel inverter stages a phase,
fastest with fast devices, a high supply and a low temperature, a
combination that none of the four corners holds. At ff, 1.98 V and 0 C the
gap was 11.8 ns on the clock bench (11.3 ns with the real loads of entry 23),
inside the 10 ns row but not its 20 % margin. The gap stages went from
L = 5 to L = 6 um. The gap is now 15.2 ns there and 32.5 ns at ss_hot, the
longest anywhere (``clockgen`` and ``make crossings``, schematic).

23. Clock bench loads four to seven times too heavy
===================================================

The clock bench loaded each phase line with 150 fF. The gates that each line
really drives at the new switch widths, with 20 fF of wire, come to 21 to
35 fF. The heavy load overstated the gap at ff, 1.98 V and 0 C by 0.5 ns and
the edges about four times. The bench now loads each line with the gates it
drives in the loop and the top level's wire estimate.

24. Trim-sign rows on their quantum
===================================

The trim-sign rows judged 100-cycle DOUT means, whose quantum of 0.02 was
the rows' bar, so the sign of the trim was resolved by two to four bits. The
rows now take each window's input-referred offset from its bits and the
first integrator's change, (x1[N] - x1[0] + b1 Vref sum(bit))/(a1 N), which
20-cycle windows resolve to better than 0.1 mV. With the nominal Cs1/Ci1 of
0.2, the MIM model's ratio error of 0.3 to 1.2 % carried up to 1 mV into a
20-cycle window, so the deck takes the ratio from an AC run of copies of the
two capacitors.

25. Control-block variables in a signoff run
============================================

A file name built from a loop variable (``icm_$end.txt``) worked in a plain
ngspice run and failed under ``signoff sim`` with "end.txt: no such
variable", and ngspice expands neither a nested variable nor a string
comparison. The integrator and noise decks now hold whole file names in
variables and write each value inside its loop.

26. A stability test inside the scatter of its figure
=====================================================

The first test of a stable input was an SNDR not under that at -6 dBFS.
-1 dBFS passed it by 0.5 dB at tt and ff_hot (84.32 against 83.85 dB, and
83.77 against 83.25 dB), about the scatter of one noise seed, so the
datasheet's figure could have moved with a seed. A level now counts as
stable where the SNDR meets the specification's 80 dB and neither integrator
reaches its output limit. The SNDR falls to about 78 dB at -0.5 dBFS at
every corner, where OTA2's peak swing reached 0.48 to 0.57 V in the first
sweep, so -1 dBFS holds with 3.5 dB to spare (``make sndr-sweep``, model).

27. Settling deck cut short of the delayed phase 2
==================================================

The settling deck was shortened to release RESET at 7 T and stop at
31.3 us, 50 ns after the step's phase 2 ends at 8 T. Its own row held, but
at ss_cold and ss_hot the delayed phase 2 fell after the run ended, so the
model benches, which take the phase window from it, found no whole pulse and
stopped (clean-clone ``.ci/run``, ``modulator`` and ``sndr``). The deck now
runs to 31.4 us, 150 ns past 8 T.

28. Gain table from a sweep deep in saturation
==============================================

In one mismatch sample of a planted fault's calibration run, OTA1's output
stood still to a few nV while the servo's input moved on, and the gain
table's reader, which required the output to rise along the whole sweep,
stopped the bench. Points past the output limit are now allowed in any
order, and the limit is also taken where the output first stands still
(``tests/test_measure.tcl``, swing-1.4a).

29. Checked swing inside the scatter of the model's peak
========================================================

OTA2 was first checked at 0.42 V. Its peak swing at -1 dBFS came out
between 0.35 and 0.42 V from one run to the next, because a record's peak
near the maximum stable input moves with small changes of the model's
parameters, and one clean-clone run left 13 mV of margin at ff_hot. OTA1
is now checked at 0.45 V and OTA2 at 0.5 V, where both still hold with
room (``integrator``, rows ota_swing_gain_db to mismatch_swing_ocm_mv).

30. Finger widths divided as integers
=====================================

The row placer divided a device's width by its finger count in integer
arithmetic, so the array's 7 um summing switch, first drawn in two fingers,
came out as two 3 um fingers and LVS failed. Every OTA width divided evenly,
which hid it. The division is now in reals, and the OTA's layout is
unchanged (``signoff run signoff/capacitor_array.toml``).

31. Short dummies with their pads too close
===========================================

A dummy next to an l = 0.15 um device has its source and drain straps on
the same VSS track 0.44 um apart, and their via pads broke the metal1 and
metal2 spacing (DRC, array and trim DAC switch rows). Pads closer than
their spacing on one track are now joined.

32. Summing nodes coupled across an interleaved array
=====================================================

The first capacitor array interleaved the P and N units over the whole
array around one centre, so each side's metal5 top-plate tracks ran over the
other side's units. The extraction gave 90 fF between SUMP and SUMN and
12.7 fF from SUMP to XN, about 3 % of OTA1's feedback factor. Each side now
has its own half with Cs1 and Ci1 centred on the half's centre, since a1 is
each side's own Cs1/Ci1, and every track stays within its half. SUMP to
SUMN fell to 2.8 fF (``signoff extract signoff/capacitor_array.toml``). A
first half plan with the load beside a Ci1 unit put a SUMP track over the
load's OUTP plate and moved the ratio to -0.31 %, so the load and a dummy
now share the middle row.

33. Ratio read with two plates driven
=====================================

The capacitors deck first drove SP and OUTN of one array copy together and
read Cs1 and Ci1 from the currents into SUMP and SUMN. Coupling from OUTN
into SUMP then counted as Cs1, about +0.25 % of the ratio in the
interleaved array. Each copy now has exactly one driven plate.

34. Comparator offset from one-sided wiring
===========================================

The comparator was first routed by the row placer, with every spine on the
right, and the extracted comparator showed 9 mV of systematic offset, which
fails the 1 mV decisions. One extra femtofarad on a drain node moves the
threshold by about 5 mV. Its rows are now mirrored about one axis, every
wire of one side has a mirror image on its twin net, and twin tracks are
separated by bulk shields. The offset is now 0.006 mV at tt, and 1.26 mV
without the shields (``signoff run signoff/comparator.toml``).

35. Filter too large for the flow's share of CI
===============================================

The first decimation filter had one multiply-accumulate a stage and 24-bit
sample stores of flip-flops with reset, 14,252 cells in a trial run of the
stock flow on the logic top. The flow took 24 CPU minutes against 3 for the
calibration logic alone, most of it in the detailed router's pin access,
run twice or three times, and its repair passes. The FIR and half-band sums
now share one multiply-accumulate, the half-band keeps only its nonzero
taps' samples in two polyphase stores, and the stores are enable
flip-flops without reset whose unwritten samples read as zero. Synthesis
fell from 9,373 to 5,907 cells. The router's time still held at about 20
CPU minutes until every cell was given one free site either side, which
halved pin access and cut the first-pass violations by a third. The flow
now takes 12 to 14 CPU minutes (``signoff sim signoff/argetta.toml flow``
and the clean-clone run of the README).

36. Rounding of 20-bit samples
==============================

A trial of the shared multiply-accumulate with 20-bit samples (full scale
at 2^18) lost 0.25 dB of the noiseless model's 99 dB SNDR in the words and
read 84.9 dB of stopband from the impulse response, against 88.3 dB before.
The samples are 22 bits (full scale at 2^20), which gives -0.02 dB and
89.9 dB (``signoff sim signoff/argetta.toml logic`` and ``sndr --corner
tt``).
