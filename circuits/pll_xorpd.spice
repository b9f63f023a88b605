* pll_xorpd
.subckt pll_xorpd refp refn vcop vcon w0 w1 w2 w3 w4 w5 w6 w7 sign ibias ip in vdd vss

* bias
xrshift ibias nbias vss rppd w=1u l=18.5u b=0  $ 4.8 kohm, sets the reference pair gate bias 0.48 v above the mirror gate
xmbias nbias nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 m=20  $ twenty units, 100 ua
xmpsink pbias nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 m=8
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=8 m=2
xrcas vdd casa vss rppd w=1u l=31u b=0
xmcasdiode casin casin casa vdd sg13_lv_pmos w=8u l=0.5u ng=4
xmcassink casin nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 m=10

* constant tail
* the tail never switches, so the detector curve is the same at every code
xmtail tail nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 m=8  $ 40 ua

* reference level shift
* the reference is ac coupled and rebiased above the mirror gate, because a second 0.55 v cml level
* stacked under the quad leaves no headroom at 1.14 v
xccp refp gatep cap_cmim w=10u l=10u  $ 150 ff against 10 ff of gate
xccn refn gaten cap_cmim w=10u l=10u
xrbiasp gatep ibias vss rppd w=0.5u l=200u b=0  $ about 100 kohm, so four detectors barely load the clock receiver
xrbiasn gaten ibias vss rppd w=0.5u l=200u b=0

* reference pair and quad
xmrp da gatep tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmrn db gaten tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmq1 same vcop da vss sg13_lv_nmos w=8u l=0.2u ng=4  $ l=0.2u, at l=0.13u the threshold leaves da too low for tail and pair
xmq2 diff vcon da vss sg13_lv_nmos w=8u l=0.2u ng=4
xmq3 diff vcop db vss sg13_lv_nmos w=8u l=0.2u ng=4
xmq4 same vcon db vss sg13_lv_nmos w=8u l=0.2u ng=4

* fold
xmtops same pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=8 m=2  $ tail plus a few ua, so the fold never empties
xmtopd diff pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=8 m=2
xmfcass folds casin same vdd sg13_lv_pmos w=8u l=0.5u ng=4
xmfcasd foldd casin diff vdd sg13_lv_pmos w=8u l=0.5u ng=4
xmfolds folds folds vss vss sg13_lv_nmos w=8u l=1u ng=4 m=4  $ l=1u, at l=2u the gates on the fold node were the detector's 48 mhz pole
xmfoldd foldd foldd vss vss sg13_lv_nmos w=8u l=1u ng=4 m=4

* weighted units
* each is a quarter of its fold diode, and w turns it on, so the code scales the output and never the detector
xmus0 us0 folds vss vss sg13_lv_nmos w=8u l=1u ng=4  $ 8 um2 for about 2.8 % unit matching, a quarter of the gate at l=2u
xmus1 us1 folds vss vss sg13_lv_nmos w=8u l=1u ng=4
xmus2 us2 folds vss vss sg13_lv_nmos w=8u l=1u ng=4
xmus3 us3 folds vss vss sg13_lv_nmos w=8u l=1u ng=4
xmus4 us4 folds vss vss sg13_lv_nmos w=8u l=1u ng=4
xmus5 us5 folds vss vss sg13_lv_nmos w=8u l=1u ng=4
xmus6 us6 folds vss vss sg13_lv_nmos w=8u l=1u ng=4
xmus7 us7 folds vss vss sg13_lv_nmos w=8u l=1u ng=4
xmss0 sums w0 us0 vss sg13_lv_nmos w=2u l=0.13u
xmss1 sums w1 us1 vss sg13_lv_nmos w=2u l=0.13u
xmss2 sums w2 us2 vss sg13_lv_nmos w=2u l=0.13u
xmss3 sums w3 us3 vss sg13_lv_nmos w=2u l=0.13u
xmss4 sums w4 us4 vss sg13_lv_nmos w=2u l=0.13u
xmss5 sums w5 us5 vss sg13_lv_nmos w=2u l=0.13u
xmss6 sums w6 us6 vss sg13_lv_nmos w=2u l=0.13u
xmss7 sums w7 us7 vss sg13_lv_nmos w=2u l=0.13u
xmud0 ud0 foldd vss vss sg13_lv_nmos w=8u l=1u ng=4
xmud1 ud1 foldd vss vss sg13_lv_nmos w=8u l=1u ng=4
xmud2 ud2 foldd vss vss sg13_lv_nmos w=8u l=1u ng=4
xmud3 ud3 foldd vss vss sg13_lv_nmos w=8u l=1u ng=4
xmud4 ud4 foldd vss vss sg13_lv_nmos w=8u l=1u ng=4
xmud5 ud5 foldd vss vss sg13_lv_nmos w=8u l=1u ng=4
xmud6 ud6 foldd vss vss sg13_lv_nmos w=8u l=1u ng=4
xmud7 ud7 foldd vss vss sg13_lv_nmos w=8u l=1u ng=4
xmsd0 sumd w0 ud0 vss sg13_lv_nmos w=2u l=0.13u
xmsd1 sumd w1 ud1 vss sg13_lv_nmos w=2u l=0.13u
xmsd2 sumd w2 ud2 vss sg13_lv_nmos w=2u l=0.13u
xmsd3 sumd w3 ud3 vss sg13_lv_nmos w=2u l=0.13u
xmsd4 sumd w4 ud4 vss sg13_lv_nmos w=2u l=0.13u
xmsd5 sumd w5 ud5 vss sg13_lv_nmos w=2u l=0.13u
xmsd6 sumd w6 ud6 vss sg13_lv_nmos w=2u l=0.13u
xmsd7 sumd w7 ud7 vss sg13_lv_nmos w=2u l=0.13u

* sign swap
* the fold inverts the quad current, so same goes to ip while sign is low, as in the loop before the fold
xinvsign signb sign vdd vss sg13g2_inv_1
xmsw1 ip signb sums vss sg13_lv_nmos w=8u l=0.13u ng=4  $ wide, so the unit vds barely moves with the count
xmsw2 in signb sumd vss sg13_lv_nmos w=8u l=0.13u ng=4
xmsw3 in sign sums vss sg13_lv_nmos w=8u l=0.13u ng=4
xmsw4 ip sign sumd vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends pll_xorpd
