* tx_mux21
.subckt tx_mux21 a b clk clkb out vdd vss

* clocked inverters, clock devices next to x so that the ck edge alone times the output
xm1 pa a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3             $ stacked, drives x into the 25 ff output stage
xm2 x clkb pa vdd sg13_lv_pmos w=6u l=0.13u ng=3
xm3 x clk na vss sg13_lv_nmos w=2u l=0.13u ng=2
xm4 na a vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm5 pb b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xm6 x clk pb vdd sg13_lv_pmos w=6u l=0.13u ng=3
xm7 x clkb nb vss sg13_lv_nmos w=2u l=0.13u ng=2
xm8 nb b vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* output, 32 predriver inputs and 60 ff of wire
xm9 out x vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6           $ 300 ff with 20-80 edges near 100 ps at ss_hot
xm10 out x vss vss sg13_lv_nmos w=6u l=0.13u ng=4
.ends tx_mux21
