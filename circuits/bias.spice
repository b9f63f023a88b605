* bias
.subckt bias ibias replica preamp clock_receiver xorpd0 xorpd1 xorpd2 xorpd3 charge_pump ring clock_replica vdd vss

* reference into an nmos diode, copied once to the pmos diode
xm1 ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=4
xm2 pgate ibias vss vss sg13_lv_nmos w=8u l=4u ng=4

* long pmos mirror
* No cascode fits in the 0.3 v left above a 0.84 v output at ss_cold, so the devices are long instead.
xm3 pgate pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16            $ vsg near 0.6 v, so the nmos pair sees nearly equal vds
xm4 replica pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xm5 preamp pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xm6 clock_receiver pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xm7 xorpd0 pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xm8 xorpd1 pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xm9 xorpd2 pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xm10 xorpd3 pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xm11 charge_pump pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xm12 ring pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16
xm13 clock_replica pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=16  $ equal to the data replica leg
.ends bias
