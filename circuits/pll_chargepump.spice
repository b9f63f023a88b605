* pll_chargepump
.subckt pll_chargepump ip in ibias vcp vcn vdd vss

* bias
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 m=5  $ 100 uA, 20 uA a unit
xmsinkp pbias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 m=3
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=3

* cascode gate
xrcas vdd casa vss rppd w=1u l=16u b=0  $ 4.2 kohm at 60 uA puts ip and in about 0.25 v below vdd
xmcasdiode casa cas cas vdd sg13_lv_pmos w=8u l=0.5u ng=4
xmcassink cas ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 m=3

* folded inputs
xmtopp ip pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=3  $ 60 uA, above the 40 uA that all detectors can draw
xmtopn in pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=3
xmcasp foldp cas ip vdd sg13_lv_pmos w=8u l=0.5u ng=4  $ about 1.5 kohm into ip at 40 uA
xmcasn foldn cas in vdd sg13_lv_pmos w=8u l=0.5u ng=4
xmfoldp foldp foldp vss vss sg13_lv_nmos w=4u l=1u ng=2 m=2  $ 20 to 60 uA
xmfoldn foldn foldn vss vss sg13_lv_nmos w=4u l=1u ng=2 m=2

* outputs, twice the folded current
xmsinkoutp vcp foldp vss vss sg13_lv_nmos w=4u l=1u ng=2 m=4  $ twice the fold, so the filter gets ip minus in
xmsinkoutn vcn foldn vss vss sg13_lv_nmos w=4u l=1u ng=2 m=4
xmsrcp vcp cmfb vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=4  $ 80 uA, four times the diode
xmsrcn vcn cmfb vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=4

* common-mode reference at vdd/2
xrrefa vdd vref vss rppd w=0.5u l=38u b=0  $ 20 kohm each side
xrrefb vref vss vss rppd w=0.5u l=38u b=0

* common-mode feedback
* the reference pair drives the diode, so a rising common mode lifts cmfb and cuts the sources, and the
* diode keeps cmfb fast so the pole at vcp and vcn dominates the common-mode loop
xmcmtail cmtail ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 m=2  $ 40 uA
xmsensep vdd vcp cmtail vss sg13_lv_nmos w=5u l=0.5u ng=2  $ wide, leaves 0.2 v on the tail at vdd/2 inputs
xmsensen vdd vcn cmtail vss sg13_lv_nmos w=5u l=0.5u ng=2
xmrefa cmfb vref cmtail vss sg13_lv_nmos w=5u l=0.5u ng=2
xmrefb cmfb vref cmtail vss sg13_lv_nmos w=5u l=0.5u ng=2
xmcmdiode cmfb cmfb vdd vdd sg13_lv_pmos w=8u l=1u ng=4  $ 20 uA, a quarter of each source
.ends pll_chargepump
