* pll_xorpd
.subckt pll_xorpd refp refn vcop vcon w0 w1 w2 w3 w4 w5 w6 w7 sign ibias ip in vdd vss

* bias
xrshift ibias nbias vss rppd w=1u l=13.3u b=0  $ 3.5 kohm, sets the reference pair gate bias 0.35 v above vgs
xmbias nbias nbias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=20  $ twenty units, 100 uA

* tail units of 5 uA
xmu0 u0 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2  $ 8 um2 for about 2 % unit matching
xmu1 u1 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2
xmu2 u2 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2
xmu3 u3 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2
xmu4 u4 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2
xmu5 u5 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2
xmu6 u6 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2
xmu7 u7 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2
xms0 tail w0 u0 vss sg13_lv_nmos w=1u l=0.13u  $ switch above the mirror, so nbias stays still when a unit turns on
xms1 tail w1 u1 vss sg13_lv_nmos w=1u l=0.13u
xms2 tail w2 u2 vss sg13_lv_nmos w=1u l=0.13u
xms3 tail w3 u3 vss sg13_lv_nmos w=1u l=0.13u
xms4 tail w4 u4 vss sg13_lv_nmos w=1u l=0.13u
xms5 tail w5 u5 vss sg13_lv_nmos w=1u l=0.13u
xms6 tail w6 u6 vss sg13_lv_nmos w=1u l=0.13u
xms7 tail w7 u7 vss sg13_lv_nmos w=1u l=0.13u

* reference level shift
* the reference is ac coupled and rebiased 0.35 v above the mirror gate, because a second 0.55 v cml level
* stacked under the quad leaves no headroom at 1.14 v
xccp refp gatep cap_cmim w=10u l=10u  $ 150 ff against 5 ff of gate
xccn refn gaten cap_cmim w=10u l=10u
xrbiasp gatep ibias vss rppd w=0.5u l=200u b=0  $ about 100 kohm, so four detectors barely load the clock receiver
xrbiasn gaten ibias vss rppd w=0.5u l=200u b=0

* reference pair and quad
xmrp da gatep tail vss sg13_lv_nmos w=8u l=0.13u ng=4  $ low vgs at 40 uA, keeps the tail units 0.25 v up
xmrn db gaten tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmq1 same vcop da vss sg13_lv_nmos w=4u l=0.13u ng=2  $ small load on the ring, switches fully on 0.55 v
xmq2 diff vcon da vss sg13_lv_nmos w=4u l=0.13u ng=2
xmq3 diff vcop db vss sg13_lv_nmos w=4u l=0.13u ng=2
xmq4 same vcon db vss sg13_lv_nmos w=4u l=0.13u ng=2

* sign swap
* pmos switches because the charge pump holds ip and in about 0.25 v below vdd, where an nmos switch is barely on
xinvsign signb sign vdd vss sg13g2_inv_1
xmsw1 ip sign same vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ under 10 mv drop at 40 uA
xmsw2 in sign diff vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmsw3 in signb same vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmsw4 ip signb diff vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends pll_xorpd
