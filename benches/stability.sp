Argetta integrator loop gains in both phases, Middlebrook probes
* ---------------------------------------------------------------------------
* stability.sp  differential and CMFB phase margins of both integrators
* ---------------------------------------------------------------------------
* Each copy of the two-integrator chain sits in one phase with static
* switch drives. A 1 GH inductor across each Ci is the bench-only DC path
* that an SC integrator lacks; it is an open circuit above a few hertz, so
* the sweep starts at 100 Hz. Probes sit between each summing node and the
* OTA gate it feeds. Only the probed integrator of a copy is driven.
.include ../circuits/loop_sizes.spice
.include ../circuits/integrator.spice
.include ../circuits/first_integrator.spice
.include ../circuits/loop_filter.spice

.subckt chain VDD VCR VREFP VREFN INP INN PHASE1 PHASE1B PHASE2 PHASE2B CLOCK Q QB
+ sum1p sum1n gate1p gate1n sum2p sum2n gate2p gate2n cm1o cm1i cm2o cm2i

* bias, trim at 10000
ibias VDD ibias 5u
xbias VDD 0 ibias vbn2 vbnc vbpc itrim bias
xtrim VDD 0 VDD 0 0 0 0 itrim trimp trimn trim_dac

* both integrators, delayed phases equal to the plain ones
xloop VDD 0 INP INN VCR VREFP VREFN 0 Q QB
+     PHASE1 PHASE1B PHASE1 PHASE1B PHASE2 PHASE2B PHASE2 PHASE2B 0 VDD
+     ibias vbn2 vbnc vbpc trimp trimn
+     sum1p sum1n gate1p gate1n cm1o cm1i o1p o1n
+     sum2p sum2n gate2p gate2n cm2o cm2i o2p o2n loop_filter
lpath1p o1p sum1p 1g
lpath1n o1n sum1n 1g
lpath2p o2p sum2p 1g
lpath2n o2n sum2n 1g

* comparator as the second integrator's load
xcomp VDD 0 o2p o2n CLOCK q qb comparator
.ends chain

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vcrs   vcrs   0 {vcr}
rcr    vcrs   vcr   1k
vrefps vrefps 0 {vcr+0.3}
rrefp  vrefps vrefp 100
vrefns vrefns 0 {vcr-0.3}
rrefn  vrefns vrefn 100
vinps  inps   0 {vcr}
rinp   inps   inp 5k
vinns  inns   0 {vcr}
rinn   inns   inn 5k

* ---------------------------------------------------------------------------
* Copies: a and b probe the first integrator, c and d the second
* ---------------------------------------------------------------------------
* phase 1 in a and c, phase 2 in b and d; the comparator clock follows phase 1
xa vdd vcr vrefp vrefn inp inn vdd 0 0 vdd vdd vdd 0 s1pa s1na g1pa g1na s2pa s2na g2pa g2na c1oa c1ia c2oa c2ia chain
xb vdd vcr vrefp vrefn inp inn 0 vdd vdd 0 0   vdd 0 s1pb s1nb g1pb g1nb s2pb s2nb g2pb g2nb c1ob c1ib c2ob c2ib chain
xc vdd vcr vrefp vrefn inp inn vdd 0 0 vdd vdd vdd 0 s1pc s1nc g1pc g1nc s2pc s2nc g2pc g2nc c1oc c1ic c2oc c2ic chain
xd vdd vcr vrefp vrefn inp inn 0 vdd vdd 0 0   vdd 0 s1pd s1nd g1pd g1nd s2pd s2nd g2pd g2nd c1od c1id c2od c2id chain

* probes, voltage source from the summing node to the gate, current into the summing node
vzpa g1pa s1pa dc 0 ac 0
vzna g1na s1na dc 0 ac 0
izpa 0 s1pa dc 0 ac 0
izna 0 s1na dc 0 ac 0
vzpb g1pb s1pb dc 0 ac 0
vznb g1nb s1nb dc 0 ac 0
izpb 0 s1pb dc 0 ac 0
iznb 0 s1nb dc 0 ac 0
vzpc g2pc s2pc dc 0 ac 0
vznc g2nc s2nc dc 0 ac 0
izpc 0 s2pc dc 0 ac 0
iznc 0 s2nc dc 0 ac 0
vzpd g2pd s2pd dc 0 ac 0
vznd g2nd s2nd dc 0 ac 0
izpd 0 s2pd dc 0 ac 0
iznd 0 s2nd dc 0 ac 0

* common-mode probes, voltage source from the CMFB output to the bottom gates
vcma c1ia c1oa dc 0 ac 0
icma 0 c1oa dc 0 ac 0
vcmb c1ib c1ob dc 0 ac 0
icmb 0 c1ob dc 0 ac 0
vcmc c2ic c2oc dc 0 ac 0
icmc 0 c2oc dc 0 ac 0
vcmd c2id c2od dc 0 ac 0
icmd 0 c2od dc 0 ac 0

* summing-node holds for the common-mode runs
choldpa s1pa vcr 1e-18
choldna s1na vcr 1e-18
choldpb s1pb vcr 1e-18
choldnb s1nb vcr 1e-18
choldpc s2pc vcr 1e-18
choldnc s2nc vcr 1e-18
choldpd s2pd vcr 1e-18
choldnd s2nd vcr 1e-18

* unprobed integrators closed
vtie2pa g2pa s2pa 0
vtie2na g2na s2na 0
vtie2pb g2pb s2pb 0
vtie2nb g2nb s2nb 0
vtie1pc g1pc s1pc 0
vtie1nc g1nc s1nc 0
vtie1pd g1pd s1pd 0
vtie1nd g1nd s1nd 0
vtiecma c2ia c2oa 0
vtiecmb c2ib c2ob 0
vtiecmc c1ic c1oc 0
vtiecmd c1id c1od 0

* Start Newton away from the state with every OTA off.
.nodeset v(s1pa)={vcr} v(s1na)={vcr} v(s2pa)={vcr} v(s2na)={vcr}
.nodeset v(s1pb)={vcr} v(s1nb)={vcr} v(s2pb)={vcr} v(s2nb)={vcr}
.nodeset v(s1pc)={vcr} v(s1nc)={vcr} v(s2pc)={vcr} v(s2nc)={vcr}
.nodeset v(s1pd)={vcr} v(s1nd)={vcr} v(s2pd)={vcr} v(s2nd)={vcr}

.control
set num_threads=1

* summing nodes against Vcr
op
let error = 1000*(v(s1pa) - v(vcr))
echo "$&error" > sum.txt
foreach node s1na s2pa s2na s1pb s1nb s2pb s2nb s1pc s1nc s2pc s2nc s1pd s1nd s2pd s2nd
  let error = 1000*(v($node) - v(vcr))
  echo "$&error" >> sum.txt
end

* differential, voltage injection
foreach copy a b c d
  alter vzp$copy acmag = 1
  alter vzn$copy acmag = 1
  alter vzn$copy acphase = 180
end
ac dec 20 100 1g
let tv_a = -(v(s1pa) - v(s1na))/(v(g1pa) - v(g1na))
let tv_b = -(v(s1pb) - v(s1nb))/(v(g1pb) - v(g1nb))
let tv_c = -(v(s2pc) - v(s2nc))/(v(g2pc) - v(g2nc))
let tv_d = -(v(s2pd) - v(s2nd))/(v(g2pd) - v(g2nd))
wrdata dm_tv_a.txt tv_a
wrdata dm_tv_b.txt tv_b
wrdata dm_tv_c.txt tv_c
wrdata dm_tv_d.txt tv_d

* differential, current injection
foreach copy a b c d
  alter vzp$copy acmag = 0
  alter vzn$copy acmag = 0
  alter izp$copy acmag = 1
  alter izn$copy acmag = 1
  alter izn$copy acphase = 180
end
ac dec 20 100 1g
foreach copy a b c d
  let forward = (i(vzn$copy) - i(vzp$copy))/2
  let ti_$copy = (1 - forward)/forward
end
wrdata dm_ti_a.txt ti_a
wrdata dm_ti_b.txt ti_b
wrdata dm_ti_c.txt ti_c
wrdata dm_ti_d.txt ti_d

* common mode, voltage injection
foreach copy a b c d
  alter izp$copy acmag = 0
  alter izn$copy acmag = 0
  alter vcm$copy acmag = 1
  alter choldp$copy 1e-3
  alter choldn$copy 1e-3
end
ac dec 20 100 1g
let tv_a = -v(c1oa)/v(c1ia)
let tv_b = -v(c1ob)/v(c1ib)
let tv_c = -v(c2oc)/v(c2ic)
let tv_d = -v(c2od)/v(c2id)
wrdata cm_tv_a.txt tv_a
wrdata cm_tv_b.txt tv_b
wrdata cm_tv_c.txt tv_c
wrdata cm_tv_d.txt tv_d

* common mode, current injection
foreach copy a b c d
  alter vcm$copy acmag = 0
  alter icm$copy acmag = 1
end
ac dec 20 100 1g
foreach copy a b c d
  let forward = -i(vcm$copy)
  let ti_$copy = (1 - forward)/forward
end
wrdata cm_ti_a.txt ti_a
wrdata cm_ti_b.txt ti_b
wrdata cm_ti_c.txt ti_c
wrdata cm_ti_d.txt ti_d
.endc
.end
