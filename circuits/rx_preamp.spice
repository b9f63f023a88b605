* rx_preamp
.subckt rx_preamp inp inn ibias outp outn vdd vss

* tail mirror, 100 ua in, 400 ua out
xm1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
xm2 pgate ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
xm3 pgate pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4        $ vdsat near 0.15 v, leaves 0.4 v for the pair at ss_cold
xm4 tail pgate vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16       $ 4x for a 400 ua tail

* input pair
* The bulk is tied to the tail to avoid body effect, so the pair still conducts with a 100 mv input common mode at ss_cold.
xm5 outn inp tail tail sg13_lv_pmos w=48u l=0.13u ng=16      $ near weak inversion for gain 3 at a 0.35 v output common mode
xm6 outp inn tail tail sg13_lv_pmos w=48u l=0.13u ng=16

* loads to ground
xr1 outn vss vss rppd w=2u l=14u b=0
xr2 outp vss vss rppd w=2u l=14u b=0
.ends rx_preamp
