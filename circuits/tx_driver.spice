* tx_driver
.subckt tx_driver main post sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ibias padp padn vbp vdd vss

* segments 0 to 15, selectable
xpre0 main post sel0 gp0 gn0 vdd vss tx_predriver
xseg0 gp0 gn0 vbp padp padn vdd vss tx_segment
xpre1 main post sel1 gp1 gn1 vdd vss tx_predriver
xseg1 gp1 gn1 vbp padp padn vdd vss tx_segment
xpre2 main post sel2 gp2 gn2 vdd vss tx_predriver
xseg2 gp2 gn2 vbp padp padn vdd vss tx_segment
xpre3 main post sel3 gp3 gn3 vdd vss tx_predriver
xseg3 gp3 gn3 vbp padp padn vdd vss tx_segment
xpre4 main post sel4 gp4 gn4 vdd vss tx_predriver
xseg4 gp4 gn4 vbp padp padn vdd vss tx_segment
xpre5 main post sel5 gp5 gn5 vdd vss tx_predriver
xseg5 gp5 gn5 vbp padp padn vdd vss tx_segment
xpre6 main post sel6 gp6 gn6 vdd vss tx_predriver
xseg6 gp6 gn6 vbp padp padn vdd vss tx_segment
xpre7 main post sel7 gp7 gn7 vdd vss tx_predriver
xseg7 gp7 gn7 vbp padp padn vdd vss tx_segment
xpre8 main post sel8 gp8 gn8 vdd vss tx_predriver
xseg8 gp8 gn8 vbp padp padn vdd vss tx_segment
xpre9 main post sel9 gp9 gn9 vdd vss tx_predriver
xseg9 gp9 gn9 vbp padp padn vdd vss tx_segment
xpre10 main post sel10 gp10 gn10 vdd vss tx_predriver
xseg10 gp10 gn10 vbp padp padn vdd vss tx_segment
xpre11 main post sel11 gp11 gn11 vdd vss tx_predriver
xseg11 gp11 gn11 vbp padp padn vdd vss tx_segment
xpre12 main post sel12 gp12 gn12 vdd vss tx_predriver
xseg12 gp12 gn12 vbp padp padn vdd vss tx_segment
xpre13 main post sel13 gp13 gn13 vdd vss tx_predriver
xseg13 gp13 gn13 vbp padp padn vdd vss tx_segment
xpre14 main post sel14 gp14 gn14 vdd vss tx_predriver
xseg14 gp14 gn14 vbp padp padn vdd vss tx_segment
xpre15 main post sel15 gp15 gn15 vdd vss tx_predriver
xseg15 gp15 gn15 vbp padp padn vdd vss tx_segment

* segments 16 to 31 have equal inputs and outputs, so one instance of 16 stands for them
xpre16 main post vss gp16 gn16 vdd vss tx_predriver m=16
xseg16 gp16 gn16 vbp padp padn vdd vss tx_segment m=16

* bias
xrep ibias vbp vdd vss tx_replica

* estimated wire loads
cmain main vss 60f  $ main across 32 predrivers, about 300 um
cpost post vss 60f  $ post, routed beside main
cvbp vbp vss 100f  $ vbp over the segments and on to clk_driver
cpadp padp vss 50f  $ segment outputs to the pad
cpadn padn vss 50f
.ends tx_driver
