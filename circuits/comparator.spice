* ---------------------------------------------------------------------------
* comparator.spice  StrongARM latch with NAND set-reset output
* ---------------------------------------------------------------------------
.subckt comparator VDD VSS INP INN CLK Q QB

* input pair and tail
* The drains swing rail to rail at evaluation and kick back about 20 mV onto
* inputs fed through 5 kohm. The kick is mostly common mode, and its
* differential part arrives with the decision and settles within a few ns.
xmtail      tail        CLK     VSS         VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ short evaluation start
xminp       drain_p     INP     tail        VSS sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58  $ long for offset, small load on the OTA
xminn       drain_n     INN     tail        VSS sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58  $ long for offset, small load on the OTA

* regenerative latch
xmlatp      latch_p     latch_n drain_p     VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ regeneration gain
xmlatn      latch_n     latch_p drain_n     VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ regeneration gain
xmlatpp     latch_p     latch_n VDD         VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ holds the high side
xmlatnp     latch_n     latch_p VDD         VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ holds the high side

* precharge while CLK is low
xmpre1      latch_p     CLK     VDD         VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, half a period to precharge
xmpre2      latch_n     CLK     VDD         VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, half a period to precharge
xmpre3      drain_p     CLK     VDD         VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the last decision
xmpre4      drain_n     CLK     VDD         VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the last decision

* buffers
* The set-reset gates load the latch nodes according to the stored state, so
* inverters isolate them to avoid a decision that depends on the last one.
xbuf_p_mn   buf_p       latch_p VSS         VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on the latch
xbuf_p_mp   buf_p       latch_p VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice n for equal edges
xbuf_n_mn   buf_n       latch_n VSS         VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on the latch
xbuf_n_mp   buf_n       latch_n VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice n for equal edges
xset_n_mn   set_n       buf_p   VSS         VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one NAND input
xset_n_mp   set_n       buf_p   VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice n for equal edges
xreset_n_mn reset_n     buf_n   VSS         VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one NAND input
xreset_n_mp reset_n     buf_n   VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice n for equal edges

* set-reset latch
* Both inputs sit high during precharge, which holds Q and QB.
xset_mna    Q           set_n   set_stack   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice the inverter n
xset_mnb    set_stack   QB      VSS         VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice the inverter n
xset_mpa    Q           set_n   VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel, inverter p
xset_mpb    Q           QB      VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel, inverter p
xreset_mna  QB          reset_n reset_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice the inverter n
xreset_mnb  reset_stack Q       VSS         VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice the inverter n
xreset_mpa  QB          reset_n VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel, inverter p
xreset_mpb  QB          Q       VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel, inverter p
.ends comparator
