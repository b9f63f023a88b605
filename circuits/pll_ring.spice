* pll_ring
.subckt pll_ring vcp vcn b0 b1 b2 b3 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* bias
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u m=16  $ 6.25 ua a unit, l=0.5u for mirror accuracy
xmpsink pref ibias vss vss sg13_lv_nmos w=1u l=0.5u m=16
xmpref pref pref vdd vdd sg13_lv_pmos w=4u l=0.5u m=4  $ pmos copy of ibias, in the 4u fingers of its copies

* fixed split
xmfixf fast pref vdd vdd sg13_lv_pmos w=4u l=0.5u m=3  $ 75 ua, 3/16 of the stage current on the fast path at vcp = vcn
xmfixs slow pref vdd vdd sg13_lv_pmos w=4u l=0.5u m=13  $ 325 ua, 13/16 on the slow path

* control voltage to current
* A tail under a pair biased at vdd/2 has no headroom at ss_cold, so each control input drives its own degenerated device. A replica of the opposite side removes the common mode, and the fast and slow references always add up to four times ibias.
xmvp dp vcp sp vss sg13_lv_nmos w=2u l=1u m=4  $ l=1u against channel-length modulation, source at about 0.15 v
xrvp sp vss vss rppd w=1u l=13.7u b=0  $ about 3.6 kohm sets kvco, and l=13.7u holds it with the full-size replicas
xmdp dp dp vdd vdd sg13_lv_pmos w=2u l=0.5u m=4  $ four units, l=0.5u like the copies
xmvn dn vcn sn vss sg13_lv_nmos w=2u l=1u m=4
xrvn sn vss vss rppd w=1u l=13.7u b=0
xmdn dn dn vdd vdd sg13_lv_pmos w=2u l=0.5u m=4
xmaddf fast dp vdd vdd sg13_lv_pmos w=2u l=0.5u m=4  $ full copy of xmdp, because the tails are only twice their diode
xmadds slow dn vdd vdd sg13_lv_pmos w=2u l=0.5u m=4
xmsubf fast vcn rf vss sg13_lv_nmos w=2u l=1u m=4  $ full-size replica of xmvn
xrsubf rf vss vss rppd w=1u l=13.7u b=0  $ equal to xrvn
xmsubs slow vcp rs vss sg13_lv_nmos w=2u l=1u m=4
xrsubs rs vss vss rppd w=1u l=13.7u b=0
xmfast fast fast vss vss sg13_lv_nmos w=2.5u l=0.5u m=12  $ half a fast tail for a pole near 200 mhz, in 2.5u fingers because 5u ones set 11 % less tail current
xmslow slow slow vss vss sg13_lv_nmos w=2.5u l=0.5u m=52  $ half a slow tail

* Every stage mixes the previous stage (slow pair) with the one before it (fast pair), and vcp - vcn sets the share of the fast tail. Inputs that wrap past stage 0 come from the opposite phase, which gives the ring its inversion.

* stage 0
xrl0 vdd ph0 vss rppd w=2u l=6.2u b=0  $ about 0.95 kohm, 0.77 v drop at 0.8 ma leaves 100 mv above vdsat on the tail at ss_cold
xrl4 vdd ph4 vss rppd w=2u l=6.2u b=0
xms0a ph0 ph3 tails0 vss sg13_lv_nmos w=48u l=0.2u ng=12  $ l=0.2u, because at l=0.13u the threshold rises by 60 mv and the tail loses its headroom
xms0b ph4 ph7 tails0 vss sg13_lv_nmos w=48u l=0.2u ng=12
xmf0a ph0 ph2 tailf0 vss sg13_lv_nmos w=16u l=0.2u ng=4  $ carries at most a third of the stage current
xmf0b ph4 ph6 tailf0 vss sg13_lv_nmos w=16u l=0.2u ng=4
xmts0 tails0 slow vss vss sg13_lv_nmos w=5u l=0.5u m=52  $ 650 ua at vcp = vcn, low density for a vdsat of 0.12 v
xmtf0 tailf0 fast vss vss sg13_lv_nmos w=5u l=0.5u m=12  $ 150 ua at vcp = vcn

* stage 1
xrl1 vdd ph1 vss rppd w=2u l=6.2u b=0
xrl5 vdd ph5 vss rppd w=2u l=6.2u b=0
xms1a ph1 ph4 tails1 vss sg13_lv_nmos w=48u l=0.2u ng=12
xms1b ph5 ph0 tails1 vss sg13_lv_nmos w=48u l=0.2u ng=12
xmf1a ph1 ph3 tailf1 vss sg13_lv_nmos w=16u l=0.2u ng=4
xmf1b ph5 ph7 tailf1 vss sg13_lv_nmos w=16u l=0.2u ng=4
xmts1 tails1 slow vss vss sg13_lv_nmos w=5u l=0.5u m=52
xmtf1 tailf1 fast vss vss sg13_lv_nmos w=5u l=0.5u m=12

* stage 2
xrl2 vdd ph2 vss rppd w=2u l=6.2u b=0
xrl6 vdd ph6 vss rppd w=2u l=6.2u b=0
xms2a ph2 ph5 tails2 vss sg13_lv_nmos w=48u l=0.2u ng=12
xms2b ph6 ph1 tails2 vss sg13_lv_nmos w=48u l=0.2u ng=12
xmf2a ph2 ph4 tailf2 vss sg13_lv_nmos w=16u l=0.2u ng=4
xmf2b ph6 ph0 tailf2 vss sg13_lv_nmos w=16u l=0.2u ng=4
xmts2 tails2 slow vss vss sg13_lv_nmos w=5u l=0.5u m=52
xmtf2 tailf2 fast vss vss sg13_lv_nmos w=5u l=0.5u m=12

* stage 3
xrl3 vdd ph3 vss rppd w=2u l=6.2u b=0
xrl7 vdd ph7 vss rppd w=2u l=6.2u b=0
xms3a ph3 ph6 tails3 vss sg13_lv_nmos w=48u l=0.2u ng=12
xms3b ph7 ph2 tails3 vss sg13_lv_nmos w=48u l=0.2u ng=12
xmf3a ph3 ph5 tailf3 vss sg13_lv_nmos w=16u l=0.2u ng=4
xmf3b ph7 ph1 tailf3 vss sg13_lv_nmos w=16u l=0.2u ng=4
xmts3 tails3 slow vss vss sg13_lv_nmos w=5u l=0.5u m=52
xmtf3 tailf3 fast vss vss sg13_lv_nmos w=5u l=0.5u m=12

* band capacitors on ph0
* An off bank node is held at vdd by its keeper. Left floating, it swings below ground and the off switch conducts.
xcfix_0 ph0 vss cap_cmim w=10u l=10u  $ 152 ff, sized on the extracted ring, whose wiring adds about 90 ff a phase
xcb0a_0 ph0 bank0_0 cap_cmim w=7u l=7u  $ lsb, two 7u x 7u in series when off, one when on, 37 ff step
xcb0b_0 bank0_0 vss cap_cmim w=7u l=7u
xsw0_0 bank0_0 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ on resistance well below the 2 kohm reactance of 74 ff
xkp0_0 bank0_0 b0 vdd vdd sg13_lv_pmos w=0.3u l=2u  $ about 200 kohm keeper
xcb1_0 ph0 bank1_0 cap_cmim w=7u l=7u  $ 74 ff
xsw1_0 bank1_0 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkp1_0 bank1_0 b1 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb2_0 ph0 bank2_0 cap_cmim w=14u l=7u  $ 148 ff
xsw2_0 bank2_0 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xkp2_0 bank2_0 b2 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb3_0 ph0 bank3_0 cap_cmim w=14u l=14u  $ 296 ff
xsw3_0 bank3_0 b3 vss vss sg13_lv_nmos w=20u l=0.13u ng=8  $ about 50 ohm, 15 ps with 296 ff
xkp3_0 bank3_0 b3 vdd vdd sg13_lv_pmos w=0.3u l=2u

* band capacitors on ph1
xcfix_1 ph1 vss cap_cmim w=10u l=10u
xcb0a_1 ph1 bank0_1 cap_cmim w=7u l=7u
xcb0b_1 bank0_1 vss cap_cmim w=7u l=7u
xsw0_1 bank0_1 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xkp0_1 bank0_1 b0 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb1_1 ph1 bank1_1 cap_cmim w=7u l=7u
xsw1_1 bank1_1 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkp1_1 bank1_1 b1 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb2_1 ph1 bank2_1 cap_cmim w=14u l=7u
xsw2_1 bank2_1 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xkp2_1 bank2_1 b2 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb3_1 ph1 bank3_1 cap_cmim w=14u l=14u
xsw3_1 bank3_1 b3 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
xkp3_1 bank3_1 b3 vdd vdd sg13_lv_pmos w=0.3u l=2u

* band capacitors on ph2
xcfix_2 ph2 vss cap_cmim w=10u l=10u
xcb0a_2 ph2 bank0_2 cap_cmim w=7u l=7u
xcb0b_2 bank0_2 vss cap_cmim w=7u l=7u
xsw0_2 bank0_2 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xkp0_2 bank0_2 b0 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb1_2 ph2 bank1_2 cap_cmim w=7u l=7u
xsw1_2 bank1_2 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkp1_2 bank1_2 b1 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb2_2 ph2 bank2_2 cap_cmim w=14u l=7u
xsw2_2 bank2_2 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xkp2_2 bank2_2 b2 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb3_2 ph2 bank3_2 cap_cmim w=14u l=14u
xsw3_2 bank3_2 b3 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
xkp3_2 bank3_2 b3 vdd vdd sg13_lv_pmos w=0.3u l=2u

* band capacitors on ph3
xcfix_3 ph3 vss cap_cmim w=10u l=10u
xcb0a_3 ph3 bank0_3 cap_cmim w=7u l=7u
xcb0b_3 bank0_3 vss cap_cmim w=7u l=7u
xsw0_3 bank0_3 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xkp0_3 bank0_3 b0 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb1_3 ph3 bank1_3 cap_cmim w=7u l=7u
xsw1_3 bank1_3 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkp1_3 bank1_3 b1 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb2_3 ph3 bank2_3 cap_cmim w=14u l=7u
xsw2_3 bank2_3 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xkp2_3 bank2_3 b2 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb3_3 ph3 bank3_3 cap_cmim w=14u l=14u
xsw3_3 bank3_3 b3 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
xkp3_3 bank3_3 b3 vdd vdd sg13_lv_pmos w=0.3u l=2u

* band capacitors on ph4
xcfix_4 ph4 vss cap_cmim w=10u l=10u
xcb0a_4 ph4 bank0_4 cap_cmim w=7u l=7u
xcb0b_4 bank0_4 vss cap_cmim w=7u l=7u
xsw0_4 bank0_4 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xkp0_4 bank0_4 b0 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb1_4 ph4 bank1_4 cap_cmim w=7u l=7u
xsw1_4 bank1_4 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkp1_4 bank1_4 b1 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb2_4 ph4 bank2_4 cap_cmim w=14u l=7u
xsw2_4 bank2_4 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xkp2_4 bank2_4 b2 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb3_4 ph4 bank3_4 cap_cmim w=14u l=14u
xsw3_4 bank3_4 b3 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
xkp3_4 bank3_4 b3 vdd vdd sg13_lv_pmos w=0.3u l=2u

* band capacitors on ph5
xcfix_5 ph5 vss cap_cmim w=10u l=10u
xcb0a_5 ph5 bank0_5 cap_cmim w=7u l=7u
xcb0b_5 bank0_5 vss cap_cmim w=7u l=7u
xsw0_5 bank0_5 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xkp0_5 bank0_5 b0 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb1_5 ph5 bank1_5 cap_cmim w=7u l=7u
xsw1_5 bank1_5 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkp1_5 bank1_5 b1 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb2_5 ph5 bank2_5 cap_cmim w=14u l=7u
xsw2_5 bank2_5 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xkp2_5 bank2_5 b2 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb3_5 ph5 bank3_5 cap_cmim w=14u l=14u
xsw3_5 bank3_5 b3 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
xkp3_5 bank3_5 b3 vdd vdd sg13_lv_pmos w=0.3u l=2u

* band capacitors on ph6
xcfix_6 ph6 vss cap_cmim w=10u l=10u
xcb0a_6 ph6 bank0_6 cap_cmim w=7u l=7u
xcb0b_6 bank0_6 vss cap_cmim w=7u l=7u
xsw0_6 bank0_6 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xkp0_6 bank0_6 b0 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb1_6 ph6 bank1_6 cap_cmim w=7u l=7u
xsw1_6 bank1_6 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkp1_6 bank1_6 b1 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb2_6 ph6 bank2_6 cap_cmim w=14u l=7u
xsw2_6 bank2_6 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xkp2_6 bank2_6 b2 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb3_6 ph6 bank3_6 cap_cmim w=14u l=14u
xsw3_6 bank3_6 b3 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
xkp3_6 bank3_6 b3 vdd vdd sg13_lv_pmos w=0.3u l=2u

* band capacitors on ph7
xcfix_7 ph7 vss cap_cmim w=10u l=10u
xcb0a_7 ph7 bank0_7 cap_cmim w=7u l=7u
xcb0b_7 bank0_7 vss cap_cmim w=7u l=7u
xsw0_7 bank0_7 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xkp0_7 bank0_7 b0 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb1_7 ph7 bank1_7 cap_cmim w=7u l=7u
xsw1_7 bank1_7 b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkp1_7 bank1_7 b1 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb2_7 ph7 bank2_7 cap_cmim w=14u l=7u
xsw2_7 bank2_7 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xkp2_7 bank2_7 b2 vdd vdd sg13_lv_pmos w=0.3u l=2u
xcb3_7 ph7 bank3_7 cap_cmim w=14u l=14u
xsw3_7 bank3_7 b3 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
xkp3_7 bank3_7 b3 vdd vdd sg13_lv_pmos w=0.3u l=2u
.ends pll_ring
