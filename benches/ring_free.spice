ring phase spacing and slicer clock duty, settled, at one band
.include benches/reference.spice
.include benches/ring_loaded.spice
.include benches/ring_wire.spice
.param bsel=8
vdd vdd 0 {vdd}
vring vring 0 {vdd}
xref ibias 0 bench_iref
vcp vcp 0 {vdd/2}
vcn vcn 0 {vdd/2}
vb0 b0 0 {vdd*(bsel-2*floor(bsel/2))}
vb1 b1 0 {vdd*(floor(bsel/2)-2*floor(bsel/4))}
vb2 b2 0 {vdd*(floor(bsel/4)-2*floor(bsel/8))}
vb3 b3 0 {vdd*floor(bsel/8)}
xdut vcp vcn b0 b1 b2 b3 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 c0 c4 cd vring vdd 0 ring_loaded

* kick the ring off its balanced point
.ic v(ph0)={vdd} v(ph4)={vdd-0.5}

* The off band capacitors settle through their keepers in about 15 ns and skew the phases until then, so only the last 12 ns are kept.
.control
set wr_singlescale
set wr_vecnames
tran 10p 40n 28n
wrdata phase.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(c0) v(c4) v(cd) i(vring)
.endc
.end
