* tx_mux21
.subckt tx_mux21 a b clk clkb out vdd vss

* clocked inverters, clock devices next to x so that the ck edge alone times the output
xm1 pa a vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3             $ stack of two, 3x the nmos so x rises as fast as it falls
xm2 x clkb pa vdd sg13_lv_pmos w=9u l=0.13u ng=3
xm3 x clk na vss sg13_lv_nmos w=3u l=0.13u ng=2             $ 40 ff of output stage on x in 60 ps at ss_hot
xm4 na a vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm5 pb b vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3
xm6 x clk pb vdd sg13_lv_pmos w=9u l=0.13u ng=3
xm7 x clkb nb vss sg13_lv_nmos w=3u l=0.13u ng=2
xm8 nb b vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* output stage
* about 155 ff of load, 32 predriver inputs and 60 ff of wire, on main and post alike
xm9 out x vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
xm10 out x vss vss sg13_lv_nmos w=9u l=0.13u ng=6
.ends tx_mux21
