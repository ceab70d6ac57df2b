* ---------------------------------------------------------------------------
* clockgen.spice  two-phase non-overlapping clock generator
* ---------------------------------------------------------------------------
.subckt clockgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PC

* clock input
xclk_n      CLK           clk_n         VDD           VSS           inv  $ minimum, one gate on the CLK pin
xclk_p      clk_n         clk_p         VDD           VSS           inv  $ minimum, drives one gate

* cross-coupled gates
* Each phase starts only after the other phase's delayed output has fallen at
* its pin, so the non-overlap gap holds whatever the load on P1D and P2D.
* P1DB and P2DB are not watched. Their turn-off rests on the pass gates
* below matching an inverter, which holds to 0.2 ns with the loop's loads.
xgate1      clk_n         P2D           gate1         VDD           VSS           nor2  $ minimum, drives the first gap stage
xgate2      clk_p         P1D           gate2         VDD           VSS           nor2  $ minimum, drives the first gap stage

* phase 1 gap delay
xmgap1an    gap1_a        gate1         VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 6 keeps the gap above 12 ns at ff, 1.98 V, 0 C
xmgap1ap    gap1_a        gate1         VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=6    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ L = 6 keeps the gap above 12 ns at ff, 1.98 V, 0 C
xmgap1bn    gap1_b        gap1_a        VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 6 keeps the gap above 12 ns at ff, 1.98 V, 0 C
xmgap1bp    gap1_b        gap1_a        VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=6    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ L = 6 keeps the gap above 12 ns at ff, 1.98 V, 0 C
xmgap1cn    gap1_c        gap1_b        VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on the slow edge
xmgap1cp    gap1_c        gap1_b        VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=1    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ light load on the slow edge
xphase1     gap1_c        phase1        VDD           VSS           inv wn=0.84 wp=1.68  $ sharp edge into the lead stage

* phase 1 lead delay
xmlead1an   lead1_a       phase1        VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 4 keeps the lead above 6 ns at ff, 1.98 V, 0 C
xmlead1ap   lead1_a       phase1        VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=4    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ L = 4 keeps the lead above 6 ns at ff, 1.98 V, 0 C
xmlead1bn   lead1_b       lead1_a       VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 4 keeps the lead above 6 ns at ff, 1.98 V, 0 C
xmlead1bp   lead1_b       lead1_a       VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=4    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ L = 4 keeps the lead above 6 ns at ff, 1.98 V, 0 C
xmlead1cn   lead1_c       lead1_b       VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on the slow edge
xmlead1cp   lead1_c       lead1_b       VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=1    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ light load on the slow edge
xdelayed1   lead1_c       delayed1      VDD           VSS           inv  $ minimum, drives two small gates

* phase 1 drivers
* The pass gate matches the inverter delay of the true path, so each
* complement crosses with its phase. The driver p width of 1.0 rather than
* 1.26 balances the two at turn-on.
xphase1_n   phase1        phase1_n      VDD           VSS           inv  $ minimum, drives one driver
xmpass1n    phase1_pass   VDD           phase1        VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay of one small inverter
xmpass1p    phase1_pass   VSS           phase1        VDD           sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay of one small inverter
xdelayed1_n delayed1      delayed1_n    VDD           VSS           inv  $ minimum, drives one driver
xmpass1dn   delayed1_pass VDD           delayed1      VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay of one small inverter
xmpass1dp   delayed1_pass VSS           delayed1      VDD           sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay of one small inverter
xdrive_p1   phase1_n      P1            VDD           VSS           inv wn=0.42 wp=1.0  $ minimum n, edges under 1 ns into the 21 to 35 fF of a phase line
xdrive_p1b  phase1_pass   P1B           VDD           VSS           inv wn=0.42 wp=1.0  $ minimum n, edges under 1 ns into the 21 to 35 fF of a phase line
xdrive_p1d  delayed1_n    P1D           VDD           VSS           inv wn=0.42 wp=1.0  $ minimum n, edges under 1 ns into the 21 to 35 fF of a phase line
xdrive_p1db delayed1_pass P1DB          VDD           VSS           inv wn=0.42 wp=1.0  $ minimum n, edges under 1 ns into the 21 to 35 fF of a phase line

* phase 2 gap delay
xmgap2an    gap2_a        gate2         VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 6 keeps the gap above 12 ns at ff, 1.98 V, 0 C
xmgap2ap    gap2_a        gate2         VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=6    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ L = 6 keeps the gap above 12 ns at ff, 1.98 V, 0 C
xmgap2bn    gap2_b        gap2_a        VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 6 keeps the gap above 12 ns at ff, 1.98 V, 0 C
xmgap2bp    gap2_b        gap2_a        VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=6    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ L = 6 keeps the gap above 12 ns at ff, 1.98 V, 0 C
xmgap2cn    gap2_c        gap2_b        VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on the slow edge
xmgap2cp    gap2_c        gap2_b        VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=1    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ light load on the slow edge
xphase2     gap2_c        phase2        VDD           VSS           inv wn=0.84 wp=1.68  $ sharp edge into the lead stage

* phase 2 lead delay
xmlead2an   lead2_a       phase2        VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 4 keeps the lead above 6 ns at ff, 1.98 V, 0 C
xmlead2ap   lead2_a       phase2        VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=4    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ L = 4 keeps the lead above 6 ns at ff, 1.98 V, 0 C
xmlead2bn   lead2_b       lead2_a       VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 4 keeps the lead above 6 ns at ff, 1.98 V, 0 C
xmlead2bp   lead2_b       lead2_a       VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=4    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ L = 4 keeps the lead above 6 ns at ff, 1.98 V, 0 C
xmlead2cn   lead2_c       lead2_b       VSS           VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on the slow edge
xmlead2cp   lead2_c       lead2_b       VDD           VDD           sky130_fd_pr__pfet_01v8 w=1.26 l=1    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ light load on the slow edge
xdelayed2   lead2_c       delayed2      VDD           VSS           inv  $ minimum, drives two small gates

* phase 2 drivers
xphase2_n   phase2        phase2_n      VDD           VSS           inv  $ minimum, drives one driver
xmpass2n    phase2_pass   VDD           phase2        VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay of one small inverter
xmpass2p    phase2_pass   VSS           phase2        VDD           sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay of one small inverter
xdelayed2_n delayed2      delayed2_n    VDD           VSS           inv  $ minimum, drives one driver
xmpass2dn   delayed2_pass VDD           delayed2      VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay of one small inverter
xmpass2dp   delayed2_pass VSS           delayed2      VDD           sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay of one small inverter
xdrive_p2   phase2_n      P2            VDD           VSS           inv wn=0.42 wp=1.0  $ minimum n, edges under 1 ns into the 21 to 35 fF of a phase line
xdrive_p2b  phase2_pass   P2B           VDD           VSS           inv wn=0.42 wp=1.0  $ minimum n, edges under 1 ns into the 21 to 35 fF of a phase line
xdrive_p2d  delayed2_n    P2D           VDD           VSS           inv wn=0.42 wp=1.0  $ minimum n, edges under 1 ns into the 21 to 35 fF of a phase line
xdrive_p2db delayed2_pass P2DB          VDD           VSS           inv wn=0.42 wp=1.0  $ minimum n, edges under 1 ns into the 21 to 35 fF of a phase line

* comparator clock
xpc_n       phase1        pc_n          VDD           VSS           inv  $ minimum, drives one driver
xdrive_pc   pc_n          PC            VDD           VSS           inv  $ minimum, edges under 1 ns into the comparator's 3 fF and its wire

* wire loads
cw_clk_n           clk_n           VSS 1f  $ wire load estimate
cw_clk_p           clk_p           VSS 1f  $ wire load estimate
cw_gate1           gate1           VSS 1f  $ wire load estimate
cw_gate2           gate2           VSS 1f  $ wire load estimate
cw_gap1_a          gap1_a          VSS 1f  $ wire load estimate
cw_gap1_b          gap1_b          VSS 1f  $ wire load estimate
cw_gap1_c          gap1_c          VSS 1f  $ wire load estimate
cw_phase1          phase1          VSS 1f  $ wire load estimate
cw_lead1_a         lead1_a         VSS 1f  $ wire load estimate
cw_lead1_b         lead1_b         VSS 1f  $ wire load estimate
cw_lead1_c         lead1_c         VSS 1f  $ wire load estimate
cw_delayed1        delayed1        VSS 1f  $ wire load estimate
cw_phase1_n        phase1_n        VSS 1f  $ wire load estimate
cw_phase1_pass     phase1_pass     VSS 1f  $ wire load estimate
cw_delayed1_n      delayed1_n      VSS 1f  $ wire load estimate
cw_delayed1_pass   delayed1_pass   VSS 1f  $ wire load estimate
cw_gap2_a          gap2_a          VSS 1f  $ wire load estimate
cw_gap2_b          gap2_b          VSS 1f  $ wire load estimate
cw_gap2_c          gap2_c          VSS 1f  $ wire load estimate
cw_phase2          phase2          VSS 1f  $ wire load estimate
cw_lead2_a         lead2_a         VSS 1f  $ wire load estimate
cw_lead2_b         lead2_b         VSS 1f  $ wire load estimate
cw_lead2_c         lead2_c         VSS 1f  $ wire load estimate
cw_delayed2        delayed2        VSS 1f  $ wire load estimate
cw_phase2_n        phase2_n        VSS 1f  $ wire load estimate
cw_phase2_pass     phase2_pass     VSS 1f  $ wire load estimate
cw_delayed2_n      delayed2_n      VSS 1f  $ wire load estimate
cw_delayed2_pass   delayed2_pass   VSS 1f  $ wire load estimate
cw_pc_n            pc_n            VSS 1f  $ wire load estimate
cw_P1              P1              VSS 5f  $ wire load estimate
cw_P1B             P1B             VSS 5f  $ wire load estimate
cw_P1D             P1D             VSS 5f  $ wire load estimate
cw_P1DB            P1DB            VSS 5f  $ wire load estimate
cw_P2              P2              VSS 5f  $ wire load estimate
cw_P2B             P2B             VSS 5f  $ wire load estimate
cw_P2D             P2D             VSS 5f  $ wire load estimate
cw_P2DB            P2DB            VSS 5f  $ wire load estimate
cw_PC              PC              VSS 2f  $ wire load estimate
.ends clockgen
