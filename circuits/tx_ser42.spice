* tx_ser42
.subckt tx_ser42 d0 d1 d2 d3 clk clkb ck ckb even odd even_late odd_late vdd vss

* 200 mhz select, d0 and d1 while clk is high, d2 and d3 while it is low
* these paths have about a ui of slack, so they are near minimum size
xm1 ea1 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2 epn clkb ea1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm3 epn clk ea2 vss sg13_lv_nmos w=0.4u l=0.13u
xm4 ea2 d0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm5 eb1 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm6 epn clk eb1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm7 epn clkb eb2 vss sg13_lv_nmos w=0.4u l=0.13u
xm8 eb2 d2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm9 ep epn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm10 ep epn vss vss sg13_lv_nmos w=0.5u l=0.13u

xm11 oa1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm12 opn clkb oa1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm13 opn clk oa2 vss sg13_lv_nmos w=0.4u l=0.13u
xm14 oa2 d1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm15 ob1 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm16 opn clk ob1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm17 opn clkb ob2 vss sg13_lv_nmos w=0.4u l=0.13u
xm18 ob2 d3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm19 op opn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm20 op opn vss vss sg13_lv_nmos w=0.5u l=0.13u

* even, transparent while ck is low, so it changes only while main sends odd
xm21 ei1 ep vdd vdd sg13_lv_pmos w=1u l=0.13u                $ stacked input, 1250 ps to settle at ss_hot
xm22 evn ck ei1 vdd sg13_lv_pmos w=1u l=0.13u
xm23 evn ckb ei2 vss sg13_lv_nmos w=0.5u l=0.13u
xm24 ei2 ep vss vss sg13_lv_nmos w=0.5u l=0.13u
xm25 even evn vdd vdd sg13_lv_pmos w=2u l=0.13u              $ mux input, even_late input and wire
xm26 even evn vss vss sg13_lv_nmos w=1u l=0.13u
xm27 ek1 even vdd vdd sg13_lv_pmos w=0.3u l=0.13u            $ keeper, off while the input is on
xm28 evn ckb ek1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm29 evn ck ek2 vss sg13_lv_nmos w=0.3u l=0.13u
xm30 ek2 even vss vss sg13_lv_nmos w=0.3u l=0.13u

* odd, a flop on the rising edge of ck, so it changes only while main sends even
* the master samples op mid-way between the 200 mhz select edges
xm31 oi1 op vdd vdd sg13_lv_pmos w=1u l=0.13u
xm32 omn ck oi1 vdd sg13_lv_pmos w=1u l=0.13u
xm33 omn ckb oi2 vss sg13_lv_nmos w=0.5u l=0.13u
xm34 oi2 op vss vss sg13_lv_nmos w=0.5u l=0.13u
xm35 om omn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm36 om omn vss vss sg13_lv_nmos w=0.5u l=0.13u
xm37 ok1 om vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm38 omn ckb ok1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm39 omn ck ok2 vss sg13_lv_nmos w=0.3u l=0.13u
xm40 ok2 om vss vss sg13_lv_nmos w=0.3u l=0.13u

xm41 si1 om vdd vdd sg13_lv_pmos w=1u l=0.13u
xm42 odn ckb si1 vdd sg13_lv_pmos w=1u l=0.13u
xm43 odn ck si2 vss sg13_lv_nmos w=0.5u l=0.13u
xm44 si2 om vss vss sg13_lv_nmos w=0.5u l=0.13u
xm45 odd odn vdd vdd sg13_lv_pmos w=2u l=0.13u               $ mux input, odd_late input and wire
xm46 odd odn vss vss sg13_lv_nmos w=1u l=0.13u
xm47 sk1 odd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm48 odn ck sk1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm49 odn ckb sk2 vss sg13_lv_nmos w=0.3u l=0.13u
xm50 sk2 odd vss vss sg13_lv_nmos w=0.3u l=0.13u

* late copies, one ui behind, each changing only while post is not selecting it
xm51 li1 even vdd vdd sg13_lv_pmos w=1u l=0.13u
xm52 eln ckb li1 vdd sg13_lv_pmos w=1u l=0.13u
xm53 eln ck li2 vss sg13_lv_nmos w=0.5u l=0.13u
xm54 li2 even vss vss sg13_lv_nmos w=0.5u l=0.13u
xm55 even_late eln vdd vdd sg13_lv_pmos w=2u l=0.13u         $ same drive as even, so post matches main
xm56 even_late eln vss vss sg13_lv_nmos w=1u l=0.13u
xm57 lk1 even_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm58 eln ck lk1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm59 eln ckb lk2 vss sg13_lv_nmos w=0.3u l=0.13u
xm60 lk2 even_late vss vss sg13_lv_nmos w=0.3u l=0.13u

xm61 qi1 odd vdd vdd sg13_lv_pmos w=1u l=0.13u
xm62 oln ck qi1 vdd sg13_lv_pmos w=1u l=0.13u
xm63 oln ckb qi2 vss sg13_lv_nmos w=0.5u l=0.13u
xm64 qi2 odd vss vss sg13_lv_nmos w=0.5u l=0.13u
xm65 odd_late oln vdd vdd sg13_lv_pmos w=2u l=0.13u
xm66 odd_late oln vss vss sg13_lv_nmos w=1u l=0.13u
xm67 qk1 odd_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm68 oln ckb qk1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm69 oln ck qk2 vss sg13_lv_nmos w=0.3u l=0.13u
xm70 qk2 odd_late vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends tx_ser42
