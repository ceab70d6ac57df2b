* ---------------------------------------------------------------------------
* capacitor_array.spice  first integrator capacitors and switches
* ---------------------------------------------------------------------------
* One unit MIM capacitor of 0.5 pF (15.81 um square, 500 um2 per pF) builds
* Cs1 (2 units), Ci1 (10 units) and the load (1 unit), so that a1 = b1 =
* Cs1/Ci1 holds at corners whose plate edges move every unit alike. Each top plate (c0) faces
* the summing node or, for the load, the output. XP and XN are the right
* plates of Cs1. The sizes equal cs1_pf, ci1_pf, cl1_pf, w_right1, w_sum1n,
* w_sum1p and w_reset1 of loop_sizes.spice.
.subckt capacitor_array VDD VSS SP SN SUMP SUMN OUTP OUTN VCR P1 P1B P2 P2B RESET RESETB

* ---------------------------------------------------------------------------
* Sampling capacitors, 2 units a side
* ---------------------------------------------------------------------------
xcsp0 XP SP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ a1 = b1 = 2/10
xcsp1 XP SP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ a1 = b1 = 2/10
xcsn0 XN SN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ a1 = b1 = 2/10
xcsn1 XN SN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ a1 = b1 = 2/10

* ---------------------------------------------------------------------------
* Integrating capacitors, 10 units a side
* ---------------------------------------------------------------------------
xcip0 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcip1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcip2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcip3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcip4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcip5 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcip6 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcip7 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcip8 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcip9 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin0 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin4 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin5 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin6 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin7 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin8 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing
xcin9 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ 5 pF sets the swing

* ---------------------------------------------------------------------------
* Loads, 1 unit a side
* ---------------------------------------------------------------------------
xclp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ slows the hold-phase crossing below the mirror poles
xcln OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  $ slows the hold-phase crossing below the mirror poles

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------
xrightp XP VCR  P1    P1B    VDD VSS switch wn=2  wp=2   $ charge-setting, opened first, kept small
xrightn XN VCR  P1    P1B    VDD VSS switch wn=2  wp=2   $ charge-setting, opened first, kept small
xsump   XP SUMP P2    P2B    VDD VSS switch wn=7  wp=8   $ R_on Cs1 within the settling budget at 0.9 V, ss_cold
xsumn   XN SUMN P2    P2B    VDD VSS switch wn=7  wp=8   $ R_on Cs1 within the settling budget at 0.9 V, ss_cold
xresetp SUMP OUTP RESET RESETB VDD VSS switch wn=10 wp=10  $ T/20 on Ci1
xresetn SUMN OUTN RESET RESETB VDD VSS switch wn=10 wp=10  $ T/20 on Ci1
.ends capacitor_array
