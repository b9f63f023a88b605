* pll_chargepump
.subckt pll_chargepump ip in ibias vcp vcn vdd vss

* bias
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 m=4  $ 25 ua a unit
xmpsink pbias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2  $ one unit, 25 ua into the pmos diode
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* cascode gate
xmncasref ncas pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4  $ 25 ua through the nmos cascode drop
xrncas ncas ncasd vss rppd w=1u l=50u b=0  $ 0.31 to 0.35 v, sets ip so the units and cascodes share the room evenly at 110 c
xmncasdiode ncasd ncasd vss vss sg13_lv_nmos w=40u l=2u ng=10  $ density of the input cascodes

* input cascodes
* the detectors' weighted units sink into ip and in, which these hold near 0.3 v
xmncasp vcp ncas ip vss sg13_lv_nmos w=128u l=2u ng=32  $ 2 um for the differential error, wide for vdsat at 110 c
xmncasn vcn ncas in vss sg13_lv_nmos w=128u l=2u ng=32

* output sources
* no cascode above the outputs, because four stacked devices do not keep 0.1 v over vdsat each at 1.14 v and 110 c.
* the output conductance that this leaves is cancelled further down.
xmsrcp vcp cmfb vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8  $ w/l of 128 for vdsat, gate area of the earlier 128u/0.25u for the cmfb pole
xmsrcn vcn cmfb vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8

* common-mode reference
* vref sits at 0.56 vdd, because the room freed above the outputs is given to the units and cascodes below them
xrrefa vdd vref vss rppd w=0.5u l=33.5u b=0  $ 40 kohm in all, as before
xrrefb vref vss vss rppd w=0.5u l=42.5u b=0

* common-mode feedback
* each output drives its own resistor-degenerated device and its own diode, so the sensed sum stays linear and no dc
* path joins vcp and vcn. the cmfb diode carries the reference current less four fifths of the sensed sum, which gives
* the loop gain while keeping cmfb a low-impedance node.
xmsensep sensep vcp dsp vss sg13_lv_nmos w=8u l=1u ng=4  $ degeneration sets the sense gain, not this device
xmsensen sensen vcn dsn vss sg13_lv_nmos w=8u l=1u ng=4
xrsensep dsp vss vss rppd w=1u l=30u b=0  $ 7.9 kohm
xrsensen dsn vss vss rppd w=1u l=30u b=0
xmrefa cmfb vref dra vss sg13_lv_nmos w=8u l=1u ng=4
xmrefb cmfb vref drb vss sg13_lv_nmos w=8u l=1u ng=4
xrrefsa dra vss vss rppd w=1u l=30u b=0
xrrefsb drb vss vss rppd w=1u l=30u b=0
xmsensediodep sensep sensep vdd vdd sg13_lv_pmos w=3u l=0.5u m=5  $ short for the sense pole, wide so the cancel copies keep their vdsat low
xmsensedioden sensen sensen vdd vdd sg13_lv_pmos w=3u l=0.5u m=5
xmsensecopyp cmfb sensep vdd vdd sg13_lv_pmos w=3u l=0.5u m=4  $ four fifths of each side
xmsensecopyn cmfb sensen vdd vdd sg13_lv_pmos w=3u l=0.5u m=4
xmcmdiode cmfb cmfb vdd vdd sg13_lv_pmos w=8u l=0.5u  $ sources are eight times this diode

* output conductance cancellation
* each output gets back a copy of its own sense current, which rises with the output as fast as the source and the
* cascode side together lose current. the width was set on the dc sweep so that the residual error is about equal
* and opposite at ff_cold and at ss with bcs resistors at 110 c, the two ends of its spread.
xmcancelp vcp sensep vdd vdd sg13_lv_pmos w=2.16u l=0.5u  $ 0.144 of the side's sense diode
xmcanceln vcn sensen vdd vdd sg13_lv_pmos w=2.16u l=0.5u
.ends pll_chargepump
