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
xrtail vdd source vss rppd w=1u l=30u b=0  $ 33 to 57 ua over the corners, the loop does not depend on it closely
xin1 d1 rep source vdd sg13_lv_pmos w=32u l=4u ng=8  $ weak inversion for gm, bulk on vdd lifts the source to leave room for vbp
xin2 vbp ibias source vdd sg13_lv_pmos w=32u l=4u ng=8
xld1 d1 d1 vss vss sg13_lv_nmos w=8u l=8u  $ long, for loop gain and a small systematic offset
xld2 vbp d1 vss vss sg13_lv_nmos w=8u l=8u

* loop probe, a wire except in the ac analysis of the driver deck, which sets its ac magnitude
vloop gate vbp dc 0

* decoupling, dominant pole of the loop
xcdec vbp vdd cap_cmim w=40u l=40u  $ 2.4 pf beside the tail gates, tied to vdd so vbp follows supply steps
.ends tx_replica
