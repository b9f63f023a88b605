* clk_receiver
.subckt clk_receiver inp inn ibias outp outn vdd vss

* bias
xrshift ibias nbias vss rppd w=1u l=11.3u b=0  $ 3 kohm, lifts the second stage gate bias 0.3 v above vgs
xmbias nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=4  $ 25 uA a unit, long for mirror accuracy
xmsink pbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=4
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=4  $ 25 uA a unit

* pmos input pair
xmtail1 tail1 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=8  $ 200 uA
xminp drn inp tail1 tail1 sg13_lv_pmos w=20u l=0.13u ng=10 m=2  $ weak inversion, keeps the source low for 0.1 v inputs
xminn drp inn tail1 tail1 sg13_lv_pmos w=20u l=0.13u ng=10 m=2
xrload1p drp vss vss rppd w=1u l=9.4u b=0  $ 2.5 kohm, gain about 3.5
xrload1n drn vss vss rppd w=1u l=9.4u b=0

* ac coupling to the gain stage
xccp drp gatep cap_cmim w=12u l=12u  $ 220 ff against about 25 ff of gate
xccn drn gaten cap_cmim w=12u l=12u
xrbiasp gatep ibias vss rppd w=0.5u l=58u b=0  $ about 30 kohm, 7 ns time constant
xrbiasn gaten ibias vss rppd w=0.5u l=58u b=0

* gain stage
xmtail2 tail2 nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=8  $ 200 uA
xmlp midn gatep tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8  $ wide, keeps the tail 0.19 v up at ss_cold
xmln midp gaten tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8
xrload2p midp vdd vss rppd w=1u l=9.1u b=0  $ 2.75 kohm
xrload2n midn vdd vss rppd w=1u l=9.1u b=0

* limiting stage
xmtail3 tail3 nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=8  $ 200 uA
xmop outn midp tail3 vss sg13_lv_nmos w=16u l=0.13u ng=8  $ switches fully on 0.45 v of input
xmon outp midn tail3 vss sg13_lv_nmos w=16u l=0.13u ng=8
xrload3p outp vdd vss rppd w=1u l=10.4u b=0  $ 2.75 kohm for 0.55 v swing with the detectors attached
xrload3n outn vdd vss rppd w=1u l=10.4u b=0
.ends clk_receiver
