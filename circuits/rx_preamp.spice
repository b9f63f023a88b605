* rx_preamp
.subckt rx_preamp inp inn ibias outp outn vdd vss

* tail mirror, 100 ua in, 400 ua out
xm1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
xm2 pgate ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
xm3 pgate pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xm4 tail pgate vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16       $ 4x, 400 ua, 0.16 v above vdsat at ss_cold

* input pair
* The bulk is tied to the tail to avoid body effect, so the pair still conducts with a 100 mv input common mode at ss_cold.
xm5 outn inp tail tail sg13_lv_pmos w=48u l=0.13u ng=16      $ near weak inversion for gain 3 at 0.35 v output common mode, 1.3 mv sigma
xm6 outp inn tail tail sg13_lv_pmos w=48u l=0.13u ng=16

* loads to ground
xr1 outn vss vss rppd w=2u l=14u b=0                          $ about 1.8 kohm
xr2 outp vss vss rppd w=2u l=14u b=0
.ends rx_preamp
