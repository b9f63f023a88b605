* pll_loopfilter
.subckt pll_loopfilter vcp vcn hold vdd vss

* zero, split across both sides
xrzerop vcp zerop vss rppd w=2u l=9u b=0  $ 1.2 kohm a side, 2.4 kohm in all
xrzeron vcn zeron vss rppd w=2u l=9u b=0
xcint zerop zeron cap_cmim w=70u l=72u m=3  $ 22.7 pf, 15,100 um2

* ripple and common-mode capacitors
xcripp vcp vss cap_cmim w=38u l=38u  $ 2.2 pf a side, 1.1 pf differential
xcripn vcn vss cap_cmim w=38u l=38u

* hold switch
xinvhold holdb hold vdd vss sg13g2_inv_1
xmholdn vcp hold vcn vss sg13_lv_nmos w=10u l=0.13u ng=5  $ well under 1 kohm at mid-rail
xmholdp vcp holdb vcn vdd sg13_lv_pmos w=20u l=0.13u ng=10
.ends pll_loopfilter
