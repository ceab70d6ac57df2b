* ---------------------------------------------------------------------------
* loop_sizes.spice  loop capacitors and their switch widths
* ---------------------------------------------------------------------------
* Global parameters, read by the loop filter and by every bench that copies
* a capacitor or a switch of the loop. Capacitors in pF, widths in um.
* a1 = b1 = cs1/ci1 = 0.2, a2 = cs2/ci2 = 0.3125 and b2 = cd2/ci2 = 0.125
* keep a2 b1/b2 = 0.5 and a signal gain 2 a1 a2/b2 of 1, with OTA1 at about
* 0.38 V and OTA2 at 0.36 V of peak swing at -1 dBFS.

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
.param cs1_pf = 1       $ kT/C of the noise budget
.param ci1_pf = 5       $ a1 = b1 = 0.2
.param cl1_pf = 0.5     $ OTA1 hold-phase margin
.param cs2_pf = 0.3125  $ a2 = 0.3125
.param cd2_pf = 0.125   $ b2 = 0.125
.param ci2_pf = 1       $ sets OTA2's swing
.param cl2_pf = 0.25    $ OTA2 hold-phase margin

* ---------------------------------------------------------------------------
* Switch widths, R_on C at ss_cold well inside T/20
* ---------------------------------------------------------------------------
.param w_ref1n   = 7     $ Cs1 to a reference, phase-2 settling budget
.param w_ref1p   = 8     $ Cs1 to a reference, phase-2 settling budget
.param w_right1  = 2     $ Cs1 right plate to Vcr, charge-setting, kept small
.param w_sum1n   = 7     $ Cs1 to the summing node, settling budget at 0.9 V
.param w_sum1p   = 8     $ Cs1 to the summing node, settling budget at 0.9 V
.param w_reset1  = 10    $ across Ci1, 8 um on 4 pF scaled to 5 pF
.param w_sample2 = 0.75  $ OTA1 output to Cs2, 0.6 um on 0.25 pF scaled
.param w_vcr2    = 0.75  $ Cs2 left plate to Vcr, as the sampling switch
.param w_cd2     = 0.6   $ Cd2 left plate to Vcr
.param w_ref2    = 0.42  $ Cd2 to a reference, minimum
.param w_right2  = 0.94  $ Cs2 and Cd2 right plates, 0.8 um on 0.375 pF scaled
.param w_sum2    = 0.94  $ Cs2 and Cd2 to the summing node, as the right plates
.param w_reset2  = 2     $ across Ci2, 1 um on 0.5 pF scaled to 1 pF
