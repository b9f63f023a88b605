* cml2cmos
.subckt cml2cmos inp inn out vdd vss

* input pair and mirror
xmp a inp tail vss sg13_lv_nmos w=1u l=0.13u  $ small, the ring carries sixteen of these a phase
xmn b inn tail vss sg13_lv_nmos w=1u l=0.13u
xrt tail vss vss rppd w=1u l=15u b=0  $ about 4 kohm, 38 ua at tt and 25 ua at ss_cold from the ring common mode
xmla a a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmlb b a vdd vdd sg13_lv_pmos w=2u l=0.13u

* output buffer
xi1 c b vdd vss sg13g2_inv_1
xi2 out c vdd vss sg13g2_inv_2  $ slicer clock pin and wire, about 35 ff
.ends cml2cmos
