* cml2cmos
.subckt cml2cmos inp inn out vdd vss

* input pair and mirror
xmp a inp tail vss sg13_lv_nmos w=1u l=0.13u  $ small, the ring carries sixteen of these a phase
xmn b inn tail vss sg13_lv_nmos w=1u l=0.13u
xrt tail vss vss rppd w=1u l=15u b=0  $ about 4 kohm, 38 ua at tt and 25 ua at ss_cold from the ring common mode
xmla a a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmlb b a vdd vdd sg13_lv_pmos w=2u l=0.13u

* output buffer, sizes of the kit's inv_1 and inv_2
xmn1 c b vss vss sg13_lv_nmos w=0.74u l=0.13u
xmp1 c b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xmn2 out c vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2  $ slicer clock pin and wire, about 50 ff
xmp2 out c vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends cml2cmos
