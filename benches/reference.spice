* bench reference current, 0.2 V over 2 kohm of rppd, so it tracks the kit resistor as a bandgap over a resistor would
.subckt bench_iref out vss
vref top vss dc 0.2
vsense top mid dc 0
xr mid vss vss rppd w=1u l=7.5u
fcopy vss out vsense 1
rsource out vss 10meg
.ends bench_iref
