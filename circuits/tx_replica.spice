* tx_replica
.subckt tx_replica ibias vbp vdd vss

* reference, ibias into the same 2 kohm cut as the bench reference, 0.2 v at every corner
xrref ibias vss vss rppd w=1u l=7.5u b=0

* one segment, switch held on
xtail tail gate vdd vdd sg13_lv_pmos w=24u l=0.35u ng=4  $ equal to the segment tail
xon rep vss tail tail sg13_lv_pmos w=12u l=0.13u ng=2
xoff rep vdd tail tail sg13_lv_pmos w=12u l=0.13u ng=2  $ off side for equal tail loading

* 800 ohm load, two term50 units in series, so it tracks 25 ohm at the pads
xrl1 rep mid vss rppd w=2u l=2.825u b=0
xrl2 mid vss vss rppd w=2u l=2.825u b=0

* ota, pmos input for the 0.2 v common mode
xrtail vdd source vss rppd w=1u l=30u b=0  $ about 50 ua, tail current is not critical
xin1 d1 rep source vdd sg13_lv_pmos w=32u l=4u ng=8  $ bulk on vdd lifts the source, leaving room for vbp
xin2 vbp ibias source vdd sg13_lv_pmos w=32u l=4u ng=8
xld1 d1 d1 vss vss sg13_lv_nmos w=8u l=4u
xld2 vbp d1 vss vss sg13_lv_nmos w=8u l=4u

* loop probe, a wire except for the stability run, which sets its ac magnitude
vloop gate vbp dc 0

* decoupling, dominant pole of the loop
xcdec vbp vdd cap_cmim w=40u l=40u  $ 2.4 pf, with about 7 pf of tail gates
.ends tx_replica
