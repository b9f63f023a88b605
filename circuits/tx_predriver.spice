* tx_predriver
.subckt tx_predriver main post sel gp gn vdd vss

* select polarity
xselbn selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u  $ static line, minimum
xselbp selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* equal input inverters
* main and post must load their tx_mux21 alike, or the post tap leaves late
xmainn mainb main vss vss sg13_lv_nmos w=0.5u l=0.13u  $ one of 32 equal loads on each mux
xmainp mainb main vdd vdd sg13_lv_pmos w=1u l=0.13u
xpostn postb post vss vss sg13_lv_nmos w=0.5u l=0.13u
xpostp postb post vdd vdd sg13_lv_pmos w=1u l=0.13u

* post inverted once more, main delayed to match
xmaindn mainb vdd mainbd vss sg13_lv_nmos w=0.5u l=0.13u
xmaindp mainb vss mainbd vdd sg13_lv_pmos w=1u l=0.13u
xpostdn postd postb vss vss sg13_lv_nmos w=0.25u l=0.13u  $ half width, matches the pass gate delay within 5 ps over the corners
xpostdp postd postb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* tri-state mux, data = sel ? not post : main
xm1p m1p mainbd vdd vdd sg13_lv_pmos w=2u l=0.13u  $ stacked pairs at twice the inverter width
xm1pe data sel m1p vdd sg13_lv_pmos w=2u l=0.13u
xm1ne data selb m1n vss sg13_lv_nmos w=1u l=0.13u
xm1n m1n mainbd vss vss sg13_lv_nmos w=1u l=0.13u
xm2p m2p postd vdd vdd sg13_lv_pmos w=2u l=0.13u
xm2pe data selb m2p vdd sg13_lv_pmos w=2u l=0.13u
xm2ne data sel m2n vss sg13_lv_nmos w=1u l=0.13u
xm2n m2n postd vss vss sg13_lv_nmos w=1u l=0.13u

* complementary split, two stages on each side
xsplitn datab data vss vss sg13_lv_nmos w=1u l=0.13u  $ drives one output stage
xsplitp datab data vdd vdd sg13_lv_pmos w=0.7u l=0.13u  $ narrow, so gn falls as late as gp does and ones match zeros at the pads
xpassn data vdd datad vss sg13_lv_nmos w=1u l=0.13u  $ stands in for the split inverter delay
xpassp data vss datad vdd sg13_lv_pmos w=2u l=0.13u

* output stages into one switch gate
* each pull-up is in series with a pmos on the other gate, so a gate rises only once the other has fallen.
* gp and gn then cross below about 0.1 v with both switches on, and the tail never runs out of a path.
xgnn gn datab vss vss sg13_lv_nmos w=0.75u l=0.13u  $ a slower fall keeps gate feedthrough at the pads small
xgnh gnh gp vdd vdd sg13_lv_pmos w=1u l=0.13u
xgnp gn datab gnh vdd sg13_lv_pmos w=1u l=0.13u
xgpn gp datad vss vss sg13_lv_nmos w=0.75u l=0.13u
xgph gph gn vdd vdd sg13_lv_pmos w=1u l=0.13u
xgpp gp datad gph vdd sg13_lv_pmos w=1u l=0.13u
.ends tx_predriver
