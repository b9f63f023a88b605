* rx_slicer
.subckt rx_slicer inp inn clk q qb vdd vss

* local clock inverter
xm1 clkn clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xm2 clkn clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4             $ drives the tail and four resets

* strongarm, pmos input for the 0.2 v preamp common mode
* The tail is kept narrow so the pair runs at a lower overdrive and gains more before the latch
* devices turn on, which refers their mismatch less to the inputs, at the cost of 60 ps at ss_cold.
xm3 tail clkn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
* The kit's length mismatch is 2 nm at any width, so the pair is lengthened rather than widened,
* with 2.4 um2 of gate a device to hold the load on the preamp.
xm4 xn inp tail vdd sg13_lv_pmos w=12u l=0.2u ng=6
xm5 xp inn tail vdd sg13_lv_pmos w=12u l=0.2u ng=6                $ matched to xm4
xm6 outn outp xn vdd sg13_lv_pmos w=8u l=0.13u ng=4
xm7 outp outn xp vdd sg13_lv_pmos w=8u l=0.13u ng=4
xm8 outn outp vss vss sg13_lv_nmos w=4u l=0.13u ng=2             $ regeneration gm against the nor latch load
xm9 outp outn vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* reset low while clk is low
xm10 outn clkn vss vss sg13_lv_nmos w=1u l=0.13u
xm11 outp clkn vss vss sg13_lv_nmos w=1u l=0.13u
xm12 xn clkn vss vss sg13_lv_nmos w=1u l=0.13u
xm13 xp clkn vss vss sg13_lv_nmos w=1u l=0.13u

* nor set-reset latch, holds while both outputs are reset low
xm14 hold outp vss vss sg13_lv_nmos w=4u l=0.13u ng=2            $ wide to flip the latch early in the regeneration
xm15 hold holdb vss vss sg13_lv_nmos w=1u l=0.13u
xm16 hold holdb mid1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm17 mid1 outp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm18 holdb outn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm19 holdb hold vss vss sg13_lv_nmos w=1u l=0.13u
xm20 holdb hold mid2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm21 mid2 outn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* output buffers
xm22 q hold vss vss sg13_lv_nmos w=2u l=0.13u
xm23 q hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm24 qb holdb vss vss sg13_lv_nmos w=2u l=0.13u
xm25 qb holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends rx_slicer
