* tx_ser42
.subckt tx_ser42 d0 d1 d2 d3 clk clkb ck ckb even odd even_late odd_late vdd vss

* d2 and d3 held through the next word by latches open while clk is low
* every 200 mhz path has about a ui of slack, so these are near minimum size
xm1 ha1 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2 h2n clk ha1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm3 h2n clkb ha2 vss sg13_lv_nmos w=0.4u l=0.13u
xm4 ha2 d2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm5 h2 h2n vdd vdd sg13_lv_pmos w=1u l=0.13u
xm6 h2 h2n vss vss sg13_lv_nmos w=0.5u l=0.13u
xm7 hk1 h2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm8 h2n clkb hk1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm9 h2n clk hk2 vss sg13_lv_nmos w=0.3u l=0.13u
xm10 hk2 h2 vss vss sg13_lv_nmos w=0.3u l=0.13u

xm11 hb1 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm12 h3n clk hb1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm13 h3n clkb hb2 vss sg13_lv_nmos w=0.4u l=0.13u
xm14 hb2 d3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm15 h3 h3n vdd vdd sg13_lv_pmos w=1u l=0.13u
xm16 h3 h3n vss vss sg13_lv_nmos w=0.5u l=0.13u
xm17 hl1 h3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm18 h3n clkb hl1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm19 h3n clk hl2 vss sg13_lv_nmos w=0.3u l=0.13u
xm20 hl2 h3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* 200 mhz select, d0 and d1 while clk is low, the held d2 and d3 while it is high
* each select edge falls mid-way between two ck rising edges and switches between settled inputs
xm21 ea1 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm22 epn clk ea1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm23 epn clkb ea2 vss sg13_lv_nmos w=0.4u l=0.13u
xm24 ea2 d0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm25 eb1 h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm26 epn clkb eb1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm27 epn clk eb2 vss sg13_lv_nmos w=0.4u l=0.13u
xm28 eb2 h2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm29 ep epn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm30 ep epn vss vss sg13_lv_nmos w=0.5u l=0.13u

xm31 oa1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm32 opn clk oa1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm33 opn clkb oa2 vss sg13_lv_nmos w=0.4u l=0.13u
xm34 oa2 d1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm35 ob1 h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm36 opn clkb ob1 vdd sg13_lv_pmos w=0.6u l=0.13u
xm37 opn clk ob2 vss sg13_lv_nmos w=0.4u l=0.13u
xm38 ob2 h3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xm39 op opn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm40 op opn vss vss sg13_lv_nmos w=0.5u l=0.13u

* even, transparent while ck is low, so it changes only while main sends odd
xm41 ei1 ep vdd vdd sg13_lv_pmos w=1u l=0.13u                 $ 650 ps of margin left at ss_hot
xm42 evn ck ei1 vdd sg13_lv_pmos w=1u l=0.13u
xm43 evn ckb ei2 vss sg13_lv_nmos w=0.5u l=0.13u
xm44 ei2 ep vss vss sg13_lv_nmos w=0.5u l=0.13u
xm45 even evn vdd vdd sg13_lv_pmos w=2u l=0.13u               $ mux input, even_late input and wire
xm46 even evn vss vss sg13_lv_nmos w=1u l=0.13u
xm47 ek1 even vdd vdd sg13_lv_pmos w=0.3u l=0.13u             $ keeper, off while the input is on
xm48 evn ckb ek1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm49 evn ck ek2 vss sg13_lv_nmos w=0.3u l=0.13u
xm50 ek2 even vss vss sg13_lv_nmos w=0.3u l=0.13u

* odd, a flop on the rising edge of ck, so it changes only while main sends even
* the master samples op mid-way between the 200 mhz select edges
xm51 oi1 op vdd vdd sg13_lv_pmos w=1u l=0.13u
xm52 omn ck oi1 vdd sg13_lv_pmos w=1u l=0.13u
xm53 omn ckb oi2 vss sg13_lv_nmos w=0.5u l=0.13u
xm54 oi2 op vss vss sg13_lv_nmos w=0.5u l=0.13u
xm55 om omn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm56 om omn vss vss sg13_lv_nmos w=0.5u l=0.13u
xm57 ok1 om vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm58 omn ckb ok1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm59 omn ck ok2 vss sg13_lv_nmos w=0.3u l=0.13u
xm60 ok2 om vss vss sg13_lv_nmos w=0.3u l=0.13u

xm61 si1 om vdd vdd sg13_lv_pmos w=1u l=0.13u
xm62 odn ckb si1 vdd sg13_lv_pmos w=1u l=0.13u
xm63 odn ck si2 vss sg13_lv_nmos w=0.5u l=0.13u
xm64 si2 om vss vss sg13_lv_nmos w=0.5u l=0.13u
xm65 odd odn vdd vdd sg13_lv_pmos w=2u l=0.13u                $ mux input, odd_late input and wire
xm66 odd odn vss vss sg13_lv_nmos w=1u l=0.13u
xm67 sk1 odd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm68 odn ck sk1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm69 odn ckb sk2 vss sg13_lv_nmos w=0.3u l=0.13u
xm70 sk2 odd vss vss sg13_lv_nmos w=0.3u l=0.13u

* late copies, one ui behind, each changing only while post is not selecting it
xm71 li1 even vdd vdd sg13_lv_pmos w=1u l=0.13u
xm72 eln ckb li1 vdd sg13_lv_pmos w=1u l=0.13u
xm73 eln ck li2 vss sg13_lv_nmos w=0.5u l=0.13u
xm74 li2 even vss vss sg13_lv_nmos w=0.5u l=0.13u
xm75 even_late eln vdd vdd sg13_lv_pmos w=2u l=0.13u          $ same drive as even, so post matches main
xm76 even_late eln vss vss sg13_lv_nmos w=1u l=0.13u
xm77 lk1 even_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm78 eln ck lk1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm79 eln ckb lk2 vss sg13_lv_nmos w=0.3u l=0.13u
xm80 lk2 even_late vss vss sg13_lv_nmos w=0.3u l=0.13u

xm81 qi1 odd vdd vdd sg13_lv_pmos w=1u l=0.13u
xm82 oln ck qi1 vdd sg13_lv_pmos w=1u l=0.13u
xm83 oln ckb qi2 vss sg13_lv_nmos w=0.5u l=0.13u
xm84 qi2 odd vss vss sg13_lv_nmos w=0.5u l=0.13u
xm85 odd_late oln vdd vdd sg13_lv_pmos w=2u l=0.13u
xm86 odd_late oln vss vss sg13_lv_nmos w=1u l=0.13u
xm87 qk1 odd_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm88 oln ckb qk1 vdd sg13_lv_pmos w=0.3u l=0.13u
xm89 oln ck qk2 vss sg13_lv_nmos w=0.3u l=0.13u
xm90 qk2 odd_late vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends tx_ser42
