* tx_div2
.subckt tx_div2 clk clkb q qb vdd vss

* master, transparent while clk is low, samples the inverted output
xm1 ma1 s vdd vdd sg13_lv_pmos w=1u l=0.13u                 $ has half a 400 mhz cycle, so small
xm2 mn clk ma1 vdd sg13_lv_pmos w=1u l=0.13u
xm3 mn clkb ma2 vss sg13_lv_nmos w=0.5u l=0.13u
xm4 ma2 s vss vss sg13_lv_nmos w=0.5u l=0.13u
xm5 m mn vdd vdd sg13_lv_pmos w=0.5u l=0.13u                $ drives only the keeper
xm6 m mn vss vss sg13_lv_nmos w=0.3u l=0.13u
xm7 mk1 m vdd vdd sg13_lv_pmos w=0.3u l=0.13u               $ keeper, off while the input is on
xm8 mn clkb mk1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm9 mn clk mk2 vss sg13_lv_nmos w=0.3u l=0.13u
xm10 mk2 m vss vss sg13_lv_nmos w=0.3u l=0.13u

* slave, transparent while clk is high
xm11 sa1 mn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2          $ charges sn plus both output inverters
xm12 sn clkb sa1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xm13 sn clk sa2 vss sg13_lv_nmos w=1u l=0.13u
xm14 sa2 mn vss vss sg13_lv_nmos w=1u l=0.13u
xm15 s sn vdd vdd sg13_lv_pmos w=2u l=0.13u                 $ drives the master input, keeper and qb inverter
xm16 s sn vss vss sg13_lv_nmos w=1u l=0.13u
xm17 sk1 s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm18 sn clk sk1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm19 sn clkb sk2 vss sg13_lv_nmos w=0.3u l=0.13u
xm20 sk2 s vss vss sg13_lv_nmos w=0.3u l=0.13u

* outputs
xm21 q sn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2            $ up to 40 ff of 8:4 flop clocks, 200 mhz selects and wire
xm22 q sn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm23 qb s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm24 qb s vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends tx_div2
