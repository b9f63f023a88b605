* loaded ring for the ring and cml2cmos benches
.subckt ring_loaded vcp vcn b0 b1 b2 b3 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 c0 c4 cd vring vdd vss
xring vcp vcn b0 b1 b2 b3 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vring vss pll_ring

* slicer clock converters, eight each way on every phase pair
xc0_0 ph0 ph4 c0 vdd vss cml2cmos
xr0_0 ph4 ph0 c4 vdd vss cml2cmos
xc0_1 ph0 ph4 o0_1 vdd vss cml2cmos
xr0_1 ph4 ph0 r0_1 vdd vss cml2cmos
xc0_2 ph0 ph4 o0_2 vdd vss cml2cmos
xr0_2 ph4 ph0 r0_2 vdd vss cml2cmos
xc0_3 ph0 ph4 o0_3 vdd vss cml2cmos
xr0_3 ph4 ph0 r0_3 vdd vss cml2cmos
xc0_4 ph0 ph4 o0_4 vdd vss cml2cmos
xr0_4 ph4 ph0 r0_4 vdd vss cml2cmos
xc0_5 ph0 ph4 o0_5 vdd vss cml2cmos
xr0_5 ph4 ph0 r0_5 vdd vss cml2cmos
xc0_6 ph0 ph4 o0_6 vdd vss cml2cmos
xr0_6 ph4 ph0 r0_6 vdd vss cml2cmos
xc0_7 ph0 ph4 o0_7 vdd vss cml2cmos
xr0_7 ph4 ph0 r0_7 vdd vss cml2cmos
xc1_0 ph1 ph5 o1_0 vdd vss cml2cmos
xr1_0 ph5 ph1 r1_0 vdd vss cml2cmos
xc1_1 ph1 ph5 o1_1 vdd vss cml2cmos
xr1_1 ph5 ph1 r1_1 vdd vss cml2cmos
xc1_2 ph1 ph5 o1_2 vdd vss cml2cmos
xr1_2 ph5 ph1 r1_2 vdd vss cml2cmos
xc1_3 ph1 ph5 o1_3 vdd vss cml2cmos
xr1_3 ph5 ph1 r1_3 vdd vss cml2cmos
xc1_4 ph1 ph5 o1_4 vdd vss cml2cmos
xr1_4 ph5 ph1 r1_4 vdd vss cml2cmos
xc1_5 ph1 ph5 o1_5 vdd vss cml2cmos
xr1_5 ph5 ph1 r1_5 vdd vss cml2cmos
xc1_6 ph1 ph5 o1_6 vdd vss cml2cmos
xr1_6 ph5 ph1 r1_6 vdd vss cml2cmos
xc1_7 ph1 ph5 o1_7 vdd vss cml2cmos
xr1_7 ph5 ph1 r1_7 vdd vss cml2cmos
xc2_0 ph2 ph6 o2_0 vdd vss cml2cmos
xr2_0 ph6 ph2 r2_0 vdd vss cml2cmos
xc2_1 ph2 ph6 o2_1 vdd vss cml2cmos
xr2_1 ph6 ph2 r2_1 vdd vss cml2cmos
xc2_2 ph2 ph6 o2_2 vdd vss cml2cmos
xr2_2 ph6 ph2 r2_2 vdd vss cml2cmos
xc2_3 ph2 ph6 o2_3 vdd vss cml2cmos
xr2_3 ph6 ph2 r2_3 vdd vss cml2cmos
xc2_4 ph2 ph6 o2_4 vdd vss cml2cmos
xr2_4 ph6 ph2 r2_4 vdd vss cml2cmos
xc2_5 ph2 ph6 o2_5 vdd vss cml2cmos
xr2_5 ph6 ph2 r2_5 vdd vss cml2cmos
xc2_6 ph2 ph6 o2_6 vdd vss cml2cmos
xr2_6 ph6 ph2 r2_6 vdd vss cml2cmos
xc2_7 ph2 ph6 o2_7 vdd vss cml2cmos
xr2_7 ph6 ph2 r2_7 vdd vss cml2cmos
xc3_0 ph3 ph7 o3_0 vdd vss cml2cmos
xr3_0 ph7 ph3 r3_0 vdd vss cml2cmos
xc3_1 ph3 ph7 o3_1 vdd vss cml2cmos
xr3_1 ph7 ph3 r3_1 vdd vss cml2cmos
xc3_2 ph3 ph7 o3_2 vdd vss cml2cmos
xr3_2 ph7 ph3 r3_2 vdd vss cml2cmos
xc3_3 ph3 ph7 o3_3 vdd vss cml2cmos
xr3_3 ph7 ph3 r3_3 vdd vss cml2cmos
xc3_4 ph3 ph7 o3_4 vdd vss cml2cmos
xr3_4 ph7 ph3 r3_4 vdd vss cml2cmos
xc3_5 ph3 ph7 o3_5 vdd vss cml2cmos
xr3_5 ph7 ph3 r3_5 vdd vss cml2cmos
xc3_6 ph3 ph7 o3_6 vdd vss cml2cmos
xr3_6 ph7 ph3 r3_6 vdd vss cml2cmos
xc3_7 ph3 ph7 o3_7 vdd vss cml2cmos
xr3_7 ph7 ph3 r3_7 vdd vss cml2cmos

* demux clock converter on ph1 and ph5
xdemux ph1 ph5 cd vdd vss cml2cmos

* slicer clock pin 15 ff plus 20 ff of wire on every converter output
cl0_0 c0 vss 35f
cm0_0 c4 vss 35f
cl0_1 o0_1 vss 35f
cm0_1 r0_1 vss 35f
cl0_2 o0_2 vss 35f
cm0_2 r0_2 vss 35f
cl0_3 o0_3 vss 35f
cm0_3 r0_3 vss 35f
cl0_4 o0_4 vss 35f
cm0_4 r0_4 vss 35f
cl0_5 o0_5 vss 35f
cm0_5 r0_5 vss 35f
cl0_6 o0_6 vss 35f
cm0_6 r0_6 vss 35f
cl0_7 o0_7 vss 35f
cm0_7 r0_7 vss 35f
cl1_0 o1_0 vss 35f
cm1_0 r1_0 vss 35f
cl1_1 o1_1 vss 35f
cm1_1 r1_1 vss 35f
cl1_2 o1_2 vss 35f
cm1_2 r1_2 vss 35f
cl1_3 o1_3 vss 35f
cm1_3 r1_3 vss 35f
cl1_4 o1_4 vss 35f
cm1_4 r1_4 vss 35f
cl1_5 o1_5 vss 35f
cm1_5 r1_5 vss 35f
cl1_6 o1_6 vss 35f
cm1_6 r1_6 vss 35f
cl1_7 o1_7 vss 35f
cm1_7 r1_7 vss 35f
cl2_0 o2_0 vss 35f
cm2_0 r2_0 vss 35f
cl2_1 o2_1 vss 35f
cm2_1 r2_1 vss 35f
cl2_2 o2_2 vss 35f
cm2_2 r2_2 vss 35f
cl2_3 o2_3 vss 35f
cm2_3 r2_3 vss 35f
cl2_4 o2_4 vss 35f
cm2_4 r2_4 vss 35f
cl2_5 o2_5 vss 35f
cm2_5 r2_5 vss 35f
cl2_6 o2_6 vss 35f
cm2_6 r2_6 vss 35f
cl2_7 o2_7 vss 35f
cm2_7 r2_7 vss 35f
cl3_0 o3_0 vss 35f
cm3_0 r3_0 vss 35f
cl3_1 o3_1 vss 35f
cm3_1 r3_1 vss 35f
cl3_2 o3_2 vss 35f
cm3_2 r3_2 vss 35f
cl3_3 o3_3 vss 35f
cm3_3 r3_3 vss 35f
cl3_4 o3_4 vss 35f
cm3_4 r3_4 vss 35f
cl3_5 o3_5 vss 35f
cm3_5 r3_5 vss 35f
cl3_6 o3_6 vss 35f
cm3_6 r3_6 vss 35f
cl3_7 o3_7 vss 35f
cm3_7 r3_7 vss 35f
cld cd vss 35f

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

* clock wire to the eight bits
cw0 ph0 vss 100f
cw1 ph1 vss 100f
cw2 ph2 vss 100f
cw3 ph3 vss 100f
cw4 ph4 vss 100f
cw5 ph5 vss 100f
cw6 ph6 vss 100f
cw7 ph7 vss 100f
.ends ring_loaded
