* tx_predriver
.subckt tx_predriver main post sel gp gn vdd vss

* select polarity
xselbn selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u  $ static line, minimum
xselbp selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* main inverted, post delayed by a pass gate of equal delay
xmainn mainb main vss vss sg13_lv_nmos w=0.5u l=0.13u  $ one of 32 loads on main
xmainp mainb main vdd vdd sg13_lv_pmos w=1u l=0.13u
xpostn post vdd postd vss sg13_lv_nmos w=0.5u l=0.13u  $ matches the main inverter delay
xpostp post vss postd vdd sg13_lv_pmos w=1u l=0.13u

* tri-state mux, data = sel ? not post : main
xm1p m1p mainb vdd vdd sg13_lv_pmos w=2u l=0.13u  $ stacked pairs at twice the inverter width
xm1pe data sel m1p vdd sg13_lv_pmos w=2u l=0.13u
xm1ne data selb m1n vss sg13_lv_nmos w=1u l=0.13u
xm1n m1n mainb vss vss sg13_lv_nmos w=1u l=0.13u
xm2p m2p postd vdd vdd sg13_lv_pmos w=2u l=0.13u
xm2pe data selb m2p vdd sg13_lv_pmos w=2u l=0.13u
xm2ne data sel m2n vss sg13_lv_nmos w=1u l=0.13u
xm2n m2n postd vss vss sg13_lv_nmos w=1u l=0.13u

* complementary split, two stages on each side
xsplitn datab data vss vss sg13_lv_nmos w=1u l=0.13u  $ drives one output stage
xsplitp datab data vdd vdd sg13_lv_pmos w=2u l=0.13u
xpassn data vdd datad vss sg13_lv_nmos w=1u l=0.13u  $ stands in for the split inverter delay
xpassp data vss datad vdd sg13_lv_pmos w=2u l=0.13u

* output stages into one switch gate
* pull-ups are kept weak so that gp and gn cross low, with both switches briefly on, to avoid starving the tail
xgnn gn datab vss vss sg13_lv_nmos w=1.5u l=0.13u  $ strong pull-down, fast fall
xgnp gn datab vdd vdd sg13_lv_pmos w=1u l=0.13u  $ weak pull-up, slower rise
xgpn gp datad vss vss sg13_lv_nmos w=1.5u l=0.13u
xgpp gp datad vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends tx_predriver
