* pll_chargepump
.subckt pll_chargepump ip in ibias vcp vcn vdd vss

* bias
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 m=4  $ 25 ua a unit
xmpsink pbias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2  $ one unit, 25 ua into the pmos diode
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* cascode gates
xmncasref ncas pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4  $ 25 ua through the nmos cascode drop
xrncas ncas ncasd vss rppd w=1u l=41u b=0  $ 0.26 to 0.29 v, so ip sits near 0.25 v at 1.14 v and 110 c
xmncasdiode ncasd ncasd vss vss sg13_lv_nmos w=40u l=2u ng=10  $ density of the input cascodes
xmpcasref pcas ibias vss vss sg13_lv_nmos w=4u l=1u ng=2  $ 25 ua through the pmos cascode drop
xrpcas pcasd pcas vss rppd w=1u l=38.5u b=0  $ 0.24 to 0.27 v, 25 to 35 mv above the source vsd
xmpcasdiode pcasd pcasd vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20  $ density of the pmos cascodes, so the source vsd does not grow when hot

* input cascodes
* the detectors' weighted units sink into ip and in, which these hold near 0.25 v
xmncasp vcp ncas ip vss sg13_lv_nmos w=128u l=2u ng=32  $ 2 um for the differential error, wide for vdsat at 110 c
xmncasn vcn ncas in vss sg13_lv_nmos w=128u l=2u ng=32

* output sources
xmsrcp tp cmfb vdd vdd sg13_lv_pmos w=32u l=0.25u ng=16 m=4  $ w/l of 512 for vdsat at 110 c, in the gate area of 64u/0.5u for the cmfb pole
xmsrcn tn cmfb vdd vdd sg13_lv_pmos w=32u l=0.25u ng=16 m=4
xmpcasp vcp pcas tp vdd sg13_lv_pmos w=256u l=0.5u ng=64  $ wide for vdsat at 110 c with vcp 0.1 v above the common mode
xmpcasn vcn pcas tn vdd sg13_lv_pmos w=256u l=0.5u ng=64

* common-mode reference at vdd/2
xrrefa vdd vref vss rppd w=0.5u l=38u b=0  $ 20 kohm each side
xrrefb vref vss vss rppd w=0.5u l=38u b=0

* common-mode feedback
* each output drives its own resistor-degenerated device, so the sensed sum stays linear and no dc path joins vcp
* and vcn. the diode carries the reference current less four fifths of the sensed sum, which gives the loop gain
* while keeping cmfb a low-impedance node.
xmsensep sense vcp dsp vss sg13_lv_nmos w=8u l=1u ng=4  $ degeneration sets the sense gain, not this device
xmsensen sense vcn dsn vss sg13_lv_nmos w=8u l=1u ng=4
xrsensep dsp vss vss rppd w=1u l=30u b=0  $ 7.9 kohm
xrsensen dsn vss vss rppd w=1u l=30u b=0
xmrefa cmfb vref dra vss sg13_lv_nmos w=8u l=1u ng=4
xmrefb cmfb vref drb vss sg13_lv_nmos w=8u l=1u ng=4
xrrefsa dra vss vss rppd w=1u l=30u b=0
xrrefsb drb vss vss rppd w=1u l=30u b=0
xmsensediode sense sense vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=5  $ short, so the sense pole stays above the common-mode loop
xmsensecopy cmfb sense vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=4
xmcmdiode cmfb cmfb vdd vdd sg13_lv_pmos w=16u l=0.25u ng=8  $ sources are eight times this diode
.ends pll_chargepump
