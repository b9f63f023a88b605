* rx_preamp
.subckt rx_preamp inp inn ibias outp outn vdd vss

* tail mirror, 100 ua in, 400 ua out
xm1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2             $ long for mirror accuracy
xm2 pgate ibias vss vss sg13_lv_nmos w=4u l=1u ng=2             $ 1:1 copy of xm1
xm3 pgate pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4           $ diode for the tail and the replica source
xm4 tail pgate vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16          $ 4x, 400 ua, 0.16 v above vdsat at ss_cold

* input pair
* The bulk is tied to the tail to avoid body effect, so the pair still conducts with a 100 mv input common mode at ss_cold.
* The kit draws a 2 nm length error at any area, so the pair is 0.2 um long and widened to keep its gm/id.
xm5 outn inp tail tail sg13_lv_pmos w=72u l=0.2u ng=24          $ near weak inversion for gain 3, 1% length error
xm6 outp inn tail tail sg13_lv_pmos w=72u l=0.2u ng=24          $ matched to xm5

* loads to ground
xr1 outn vss vss rppd w=2u l=18.5u b=0                          $ about 2.4 kohm, gain 3.2 at ff and 110 c
xr2 outp vss vss rppd w=2u l=18.5u b=0                          $ matched to xr1

* output common mode from a replica of the pair
* The sinks take the pair current that the loads must not carry, less a share that grows with the
* replica's source-gate voltage, so the outputs fall with the pair threshold and the pair stays saturated when hot.
xm9 rtail pgate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           $ 50 ua, 1/8 of the tail
xr4 inp incm vss rppd w=1u l=40u b=0                            $ about 10 kohm, input common mode for the replica
xr5 inn incm vss rppd w=1u l=40u b=0                            $ matched to xr4
xm10 sgate incm rtail rtail sg13_lv_pmos w=9u l=0.2u ng=3       $ pair device at the pair's length
xr3 rtail vss vss rppd w=1u l=128u b=0                          $ outputs near a third of the replica source
xm11 sgate sgate vss vss sg13_lv_nmos w=8u l=0.5u ng=2          $ 4 um fingers as in the sinks
xm7 outn sgate vss vss sg13_lv_nmos w=32u l=0.5u ng=8           $ 4x, 0.1 v above vdsat at ss_cold, short for less drain capacitance
xm8 outp sgate vss vss sg13_lv_nmos w=32u l=0.5u ng=8           $ matched to xm7
.ends rx_preamp
