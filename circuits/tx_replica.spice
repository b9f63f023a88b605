* tx_replica
.subckt tx_replica ibias vbp vdd vss

* reference, ibias into the same 2 kohm cut as the bench reference, 0.2 v at every corner
xrref ibias vss vss rppd w=1u l=7.5u b=0

* one segment, switch held on
xtail tail vbp vdd vdd sg13_lv_pmos w=24u l=0.35u ng=4  $ equal to the segment tail
xon rep vss tail tail sg13_lv_pmos w=12u l=0.13u ng=2
xoff rep vdd tail tail sg13_lv_pmos w=12u l=0.13u ng=2  $ off side for equal tail loading

* 800 ohm load, two term50 units in series, so it tracks 25 ohm at the pads
xrl1 rep mid vss rppd w=2u l=2.825u b=0
xrl2 mid vss vss rppd w=2u l=2.825u b=0

* ota, pmos input for the 0.2 v common mode
xrtail vdd source vss rhigh w=0.5u l=60u b=0  $ about 3 ua, low gm keeps the compensation cap small
xin1 d1 ibias source vdd sg13_lv_pmos w=32u l=4u ng=8  $ weak inversion, bulk on vdd lifts the source
xin2 amp rep source vdd sg13_lv_pmos w=32u l=4u ng=8
xld1 d1 d1 vss vss sg13_lv_nmos w=2u l=4u  $ small, so its pole stays above crossover
xld2 amp d1 vss vss sg13_lv_nmos w=2u l=4u

* output stage
* the ota drives an nmos into a pmos diode on vbp, so its output stays near 0.3 v however high vbp must go
xdrive vbp amp vss vss sg13_lv_nmos w=20u l=1u  $ wide, so its vgs sits near the mirror diode and the offset stays small
xdiode vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.35u  $ a quarter of a tail, 60 ua
xcc amp vss cap_cmim w=56u l=56u  $ 4.7 pf, dominant pole of the loop
.ends tx_replica
