* pll_loopfilter
.subckt pll_loopfilter vcp vcn hold vdd vss

* zero, split across both sides
xrzerop vcp zerop vss rppd w=2u l=7.25u b=0  $ 0.97 kohm a side, 1.94 kohm in all, so the overshoot of a one-code step stays under 2 ps at ss_hot
xrzeron vcn zeron vss rppd w=2u l=7.25u b=0
xcint zerop zeron cap_cmim w=70u l=72u m=36  $ 272 pf, 181,000 um2, zero at 0.29 mhz so the slow tail of a step at ff_cold stays under 2 ps

* ripple and common-mode capacitors
xcripp vcp vss cap_cmim w=38u l=38u  $ 2.2 pf a side, 1.1 pf differential
xcripn vcn vss cap_cmim w=38u l=38u

* hold switches
* a second gate across the integrating capacitor empties it with a time constant near 22 ns at tt,
* because through the zero resistors alone it would take some 500 ns
xinvhold holdb hold vdd vss sg13g2_inv_1
xmholdn vcp hold vcn vss sg13_lv_nmos w=10u l=0.13u ng=5  $ well under 1 kohm at mid-rail
xmholdp vcp holdb vcn vdd sg13_lv_pmos w=20u l=0.13u ng=10
xmemptyn zerop hold zeron vss sg13_lv_nmos w=10u l=0.13u ng=5
xmemptyp zerop holdb zeron vdd sg13_lv_pmos w=20u l=0.13u ng=10
.ends pll_loopfilter
