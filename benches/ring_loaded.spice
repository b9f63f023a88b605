* loaded ring for the ring and cml2cmos benches
.subckt ring_loaded vcp vcn b0 b1 b2 b3 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 c0 c4 cd vring vdd vss
xring vcp vcn b0 b1 b2 b3 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vring vss pll_ring

* clock converters of the eight bits and the dummies, as in the lane
* Converters on one phase pair see the same waveforms, so each group is one instance with m. The
* measured converters c0, c4 and cd stand alone.
xc0 ph0 ph4 c0 vdd vss cml2cmos
xo0 ph0 ph4 o0 vdd vss cml2cmos m=7
xc4 ph4 ph0 c4 vdd vss cml2cmos
xo4 ph4 ph0 o4 vdd vss cml2cmos m=7
xo2 ph2 ph6 o2 vdd vss cml2cmos m=8
xo6 ph6 ph2 o6 vdd vss cml2cmos m=8
xcd ph1 ph5 cd vdd vss cml2cmos
xo1 ph1 ph5 o1 vdd vss cml2cmos m=7
xo5 ph5 ph1 o5 vdd vss cml2cmos m=8
xo3 ph3 ph7 o3 vdd vss cml2cmos m=8
xo7 ph7 ph3 o7 vdd vss cml2cmos m=8

* slicer clock pin of 33 ff at its worst corner and 20 ff of wire on every converter output
cl0 c0 vss 53f
cm0 o0 vss 371f
cl4 c4 vss 53f
cm4 o4 vss 371f
cm2 o2 vss 424f
cm6 o6 vss 424f
cld cd vss 53f
cm1 o1 vss 371f
cm5 o5 vss 424f
cm3 o3 vss 424f
cm7 o7 vss 424f

* phase detectors, one vco input pair each, held at half weight
xrpdref vdd pdbias vss rppd w=1u l=15u b=0
xrpdref2 pdbias vss vss rppd w=1u l=15u b=0
xpdi0 pdi0 vss bench_iref
xpd0 pdbias pdbias ph0 ph4 vdd vdd vdd vdd vss vss vss vss vss pdi0 pdp0 pdn0 vdd vss pll_xorpd
xrpdp0 vdd pdp0 vss rppd w=1u l=15u b=0  $ 4 kohm, about the charge pump input level
xrpdn0 vdd pdn0 vss rppd w=1u l=15u b=0
xpdi1 pdi1 vss bench_iref
xpd1 pdbias pdbias ph1 ph5 vdd vdd vdd vdd vss vss vss vss vss pdi1 pdp1 pdn1 vdd vss pll_xorpd
xrpdp1 vdd pdp1 vss rppd w=1u l=15u b=0  $ 4 kohm, about the charge pump input level
xrpdn1 vdd pdn1 vss rppd w=1u l=15u b=0
xpdi2 pdi2 vss bench_iref
xpd2 pdbias pdbias ph2 ph6 vdd vdd vdd vdd vss vss vss vss vss pdi2 pdp2 pdn2 vdd vss pll_xorpd
xrpdp2 vdd pdp2 vss rppd w=1u l=15u b=0  $ 4 kohm, about the charge pump input level
xrpdn2 vdd pdn2 vss rppd w=1u l=15u b=0
xpdi3 pdi3 vss bench_iref
xpd3 pdbias pdbias ph3 ph7 vdd vdd vdd vdd vss vss vss vss vss pdi3 pdp3 pdn3 vdd vss pll_xorpd
xrpdp3 vdd pdp3 vss rppd w=1u l=15u b=0  $ 4 kohm, about the charge pump input level
xrpdn3 vdd pdn3 vss rppd w=1u l=15u b=0

* clock wire
xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss ring_wire
.ends ring_loaded
