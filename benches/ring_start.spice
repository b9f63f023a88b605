ring start-up from several initial states at vcp = vcn
.include benches/reference.spice
.include benches/ring_loaded.spice
.include benches/ring_wire.spice
.param bsel=8 i0=0 i1=0 i2=0 i3=0 i4=0 i5=0 i6=0 i7=0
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
.ic v(ph0)={i0} v(ph1)={i1} v(ph2)={i2} v(ph3)={i3} v(ph4)={i4} v(ph5)={i5} v(ph6)={i6} v(ph7)={i7}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* two seeded random states (numpy default_rng seeds 1 and 2, uniform 0.4 to 1.2 v)
alterparam i0=0.809
alterparam i1=1.160
alterparam i2=0.515
alterparam i3=1.159
alterparam i4=0.649
alterparam i5=0.739
alterparam i6=1.062
alterparam i7=0.727
reset
tran 10p 30n
wrdata start_1.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

alterparam i0=0.609
alterparam i1=0.639
alterparam i2=1.051
alterparam i3=0.474
alterparam i4=0.880
alterparam i5=0.983
alterparam i6=0.550
alterparam i7=0.444
reset
tran 10p 30n
wrdata start_2.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

* every phase at 1.14 v, ph0 1 mv low
alterparam i0=1.139
alterparam i1=1.14
alterparam i2=1.14
alterparam i3=1.14
alterparam i4=1.14
alterparam i5=1.14
alterparam i6=1.14
alterparam i7=1.14
reset
tran 10p 30n
wrdata start_3.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

* first half high, second half 0.6 v lower, the state a latched ring would hold
alterparam i0=1.14
alterparam i1=1.14
alterparam i2=1.14
alterparam i3=1.14
alterparam i4=0.54
alterparam i5=0.54
alterparam i6=0.54
alterparam i7=0.54
reset
tran 10p 30n
wrdata start_4.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

* every node at 0 v with the supply on, ph0 1 mv up
alterparam i0=0.001
alterparam i1=0
alterparam i2=0
alterparam i3=0
alterparam i4=0
alterparam i5=0
alterparam i6=0
alterparam i7=0
reset
tran 10p 30n uic
wrdata start_5.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc
.end
