* term50
.subckt term50 pad vdd vss
* eight 400 ohm segments in parallel give 50.0 ohm at tt, 55.1 at ss_hot, 54.4 at ss_cold and 45.4 at ff_cold
xr pad vss vss rppd w=2u l=2.825u b=0 m=8  $ 2u wide carries its 0.5 mA share of the 4 mA high level
.ends term50
