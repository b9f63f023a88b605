* cml2cmos
.subckt cml2cmos inp inn out vdd vss
xmp a inp tail vss sg13_lv_nmos w=1u l=0.13u
xmn b inn tail vss sg13_lv_nmos w=1u l=0.13u
xrt tail vss vss rppd w=1u l=38u b=0
xmla a a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmlb b a vdd vdd sg13_lv_pmos w=2u l=0.13u
xi1 c b vdd vss sg13g2_inv_1
xi2 out c vdd vss sg13g2_inv_2
.ends cml2cmos
