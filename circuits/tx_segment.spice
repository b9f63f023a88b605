* tx_segment
.subckt tx_segment gp gn vbp padp padn vdd vss
xtail tail vbp vdd vdd sg13_lv_pmos w=24u l=0.35u ng=4  $ 250 ua with vdsat near 0.23 v, leaves 0.1 v of margin at ss_cold
xswp padp gp tail tail sg13_lv_pmos w=12u l=0.13u ng=2  $ own well on tail, keeps the tail above vdsat at ss_cold
xswn padn gn tail tail sg13_lv_pmos w=12u l=0.13u ng=2
.ends tx_segment
