* tx_driver
.subckt tx_driver main post sel0 sel1 sel2 sel3 ibias padp padn vbp vdd vss

* selectable groups of 1, 2, 4 and 8 segments, so the de-emphasis code is the binary word sel3..sel0
xpre0 main post sel0 gp0 gn0 vdd vss tx_predriver
xseg0 gp0 gn0 vbp padp padn vdd vss tx_segment
xpre1 main post sel1 gp1 gn1 vdd vss tx_predriver m=2
xseg1 gp1 gn1 vbp padp padn vdd vss tx_segment m=2
xpre2 main post sel2 gp2 gn2 vdd vss tx_predriver m=4
xseg2 gp2 gn2 vbp padp padn vdd vss tx_segment m=4
xpre3 main post sel3 gp3 gn3 vdd vss tx_predriver m=8
xseg3 gp3 gn3 vbp padp padn vdd vss tx_segment m=8

* the other 17 segments always send main
xpremain main post vss gpmain gnmain vdd vss tx_predriver m=17
xsegmain gpmain gnmain vbp padp padn vdd vss tx_segment m=17

* bias
xrep ibias vbp vdd vss tx_replica

* estimated wire loads
cmain main vss 60f  $ main across 32 predrivers, about 300 um
cpost post vss 60f  $ post, routed beside main
cvbp vbp vss 60f  $ vbp over the segments, routed beside main
cpadp padp vss 50f  $ segment outputs to the pad
cpadn padn vss 50f
.ends tx_driver
