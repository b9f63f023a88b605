* clk_driver
.subckt clk_driver clk clkb vbp padp padn vdd vss

* predriver, padp high while clk is high
xgp1n gpb clkb vss vss sg13_lv_nmos w=1u l=0.13u m=6  $ fanout of about six into the last stage
xgp1p gpb clkb vdd vdd sg13_lv_pmos w=2u l=0.13u m=6
xgp2n gp gpb vss vss sg13_lv_nmos w=0.75u l=0.13u m=32  $ 32 segment predrivers in one
xgp2h gph gn vdd vdd sg13_lv_pmos w=1u l=0.13u m=32  $ gp rises only once gn has fallen, as in the data predriver
xgp2p gp gpb gph vdd sg13_lv_pmos w=1u l=0.13u m=32
xgn1n gnb clk vss vss sg13_lv_nmos w=1u l=0.13u m=6
xgn1p gnb clk vdd vdd sg13_lv_pmos w=2u l=0.13u m=6
xgn2n gn gnb vss vss sg13_lv_nmos w=0.75u l=0.13u m=32
xgn2h gnh gp vdd vdd sg13_lv_pmos w=1u l=0.13u m=32
xgn2p gn gnb gnh vdd sg13_lv_pmos w=1u l=0.13u m=32

* output stage, 32 data segments in one
xtail tail vbp vdd vdd sg13_lv_pmos w=24u l=0.35u ng=4 m=32  $ 8 ma, 32 replica tails from the clock replica on the same supply
xswp padp gp tail tail sg13_lv_pmos w=12u l=0.13u ng=2 m=32
xswn padn gn tail tail sg13_lv_pmos w=12u l=0.13u ng=2 m=32
.ends clk_driver
