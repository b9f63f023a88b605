pll lock
.include benches/reference.spice
.include benches/pll_steer.spice
.include circuits/pll.spice
.include benches/ring_wire.spice
.param steer=0 band=8 vstart=0 phase0=0 release=0 stop=400

vdd vdd 0 {vdd}

* 400 mhz forwarded clock, 220 mvppd at the pins
vclkp srcp 0 pulse(0.09 0.31 0 40p 40p 1.21n 2.5n)
vclkn srcn 0 pulse(0.31 0.09 0 40p 40p 1.21n 2.5n)
rsrcp srcp inp 50
rsrcn srcn inn 50
xtp inp vdd 0 term50
xep inp vdd 0 pad_esd
xtn inn vdd 0 term50
xen inn vdd 0 pad_esd

* bias, clock replica leg to ground
xiref iref 0 bench_iref
xbias iref replica preamp clock_receiver xorpd0 xorpd1 xorpd2 xorpd3 charge_pump ring 0 vdd 0 bias
vreplica replica 0 0.6
vpreamp preamp 0 0.6

* codes
xsteer pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd0_sign pd1_sign pd2_sign pd3_sign vdd 0 pll_steer steer={steer}
eb0 b0 0 vdd 0 {floor(band/1)-2*floor(band/2)}
eb1 b1 0 vdd 0 {floor(band/2)-2*floor(band/4)}
eb2 b2 0 vdd 0 {floor(band/4)-2*floor(band/8)}
eb3 b3 0 vdd 0 {floor(band/8)-2*floor(band/16)}
* hold high until release (ns), none when release is 0
vhold hold 0 pwl(0 {release>0 ? vdd : 0} {release*1n+1p} {release>0 ? vdd : 0} {release*1n+101p} 0)
vsteer steer_level 0 {steer}

xpll inp inn pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd0_sign pd1_sign pd2_sign pd3_sign b0 b1 b2 b3 hold clock_receiver xorpd0 xorpd1 xorpd2 xorpd3 charge_pump ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vcp vcn vdd 0 pll

* ring loads, sixteen converter inputs a phase
xload0_0 ph0 ph4 load0_0 vdd 0 cml2cmos
xload0_1 ph0 ph4 load0_1 vdd 0 cml2cmos
xload0_2 ph0 ph4 load0_2 vdd 0 cml2cmos
xload0_3 ph0 ph4 load0_3 vdd 0 cml2cmos
xload0_4 ph0 ph4 load0_4 vdd 0 cml2cmos
xload0_5 ph0 ph4 load0_5 vdd 0 cml2cmos
xload0_6 ph0 ph4 load0_6 vdd 0 cml2cmos
xload0_7 ph0 ph4 load0_7 vdd 0 cml2cmos
xload0_8 ph0 ph4 load0_8 vdd 0 cml2cmos
xload0_9 ph0 ph4 load0_9 vdd 0 cml2cmos
xload0_10 ph0 ph4 load0_10 vdd 0 cml2cmos
xload0_11 ph0 ph4 load0_11 vdd 0 cml2cmos
xload0_12 ph0 ph4 load0_12 vdd 0 cml2cmos
xload0_13 ph0 ph4 load0_13 vdd 0 cml2cmos
xload0_14 ph0 ph4 load0_14 vdd 0 cml2cmos
xload0_15 ph0 ph4 load0_15 vdd 0 cml2cmos
xload1_0 ph1 ph5 load1_0 vdd 0 cml2cmos
xload1_1 ph1 ph5 load1_1 vdd 0 cml2cmos
xload1_2 ph1 ph5 load1_2 vdd 0 cml2cmos
xload1_3 ph1 ph5 load1_3 vdd 0 cml2cmos
xload1_4 ph1 ph5 load1_4 vdd 0 cml2cmos
xload1_5 ph1 ph5 load1_5 vdd 0 cml2cmos
xload1_6 ph1 ph5 load1_6 vdd 0 cml2cmos
xload1_7 ph1 ph5 load1_7 vdd 0 cml2cmos
xload1_8 ph1 ph5 load1_8 vdd 0 cml2cmos
xload1_9 ph1 ph5 load1_9 vdd 0 cml2cmos
xload1_10 ph1 ph5 load1_10 vdd 0 cml2cmos
xload1_11 ph1 ph5 load1_11 vdd 0 cml2cmos
xload1_12 ph1 ph5 load1_12 vdd 0 cml2cmos
xload1_13 ph1 ph5 load1_13 vdd 0 cml2cmos
xload1_14 ph1 ph5 load1_14 vdd 0 cml2cmos
xload1_15 ph1 ph5 load1_15 vdd 0 cml2cmos
xload2_0 ph2 ph6 load2_0 vdd 0 cml2cmos
xload2_1 ph2 ph6 load2_1 vdd 0 cml2cmos
xload2_2 ph2 ph6 load2_2 vdd 0 cml2cmos
xload2_3 ph2 ph6 load2_3 vdd 0 cml2cmos
xload2_4 ph2 ph6 load2_4 vdd 0 cml2cmos
xload2_5 ph2 ph6 load2_5 vdd 0 cml2cmos
xload2_6 ph2 ph6 load2_6 vdd 0 cml2cmos
xload2_7 ph2 ph6 load2_7 vdd 0 cml2cmos
xload2_8 ph2 ph6 load2_8 vdd 0 cml2cmos
xload2_9 ph2 ph6 load2_9 vdd 0 cml2cmos
xload2_10 ph2 ph6 load2_10 vdd 0 cml2cmos
xload2_11 ph2 ph6 load2_11 vdd 0 cml2cmos
xload2_12 ph2 ph6 load2_12 vdd 0 cml2cmos
xload2_13 ph2 ph6 load2_13 vdd 0 cml2cmos
xload2_14 ph2 ph6 load2_14 vdd 0 cml2cmos
xload2_15 ph2 ph6 load2_15 vdd 0 cml2cmos
xload3_0 ph3 ph7 load3_0 vdd 0 cml2cmos
xload3_1 ph3 ph7 load3_1 vdd 0 cml2cmos
xload3_2 ph3 ph7 load3_2 vdd 0 cml2cmos
xload3_3 ph3 ph7 load3_3 vdd 0 cml2cmos
xload3_4 ph3 ph7 load3_4 vdd 0 cml2cmos
xload3_5 ph3 ph7 load3_5 vdd 0 cml2cmos
xload3_6 ph3 ph7 load3_6 vdd 0 cml2cmos
xload3_7 ph3 ph7 load3_7 vdd 0 cml2cmos
xload3_8 ph3 ph7 load3_8 vdd 0 cml2cmos
xload3_9 ph3 ph7 load3_9 vdd 0 cml2cmos
xload3_10 ph3 ph7 load3_10 vdd 0 cml2cmos
xload3_11 ph3 ph7 load3_11 vdd 0 cml2cmos
xload3_12 ph3 ph7 load3_12 vdd 0 cml2cmos
xload3_13 ph3 ph7 load3_13 vdd 0 cml2cmos
xload3_14 ph3 ph7 load3_14 vdd 0 cml2cmos
xload3_15 ph3 ph7 load3_15 vdd 0 cml2cmos

* estimated clock wire
xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring_wire

* start near lock
.ic v(vcp)={vdd/2+vstart/2} v(vcn)={vdd/2-vstart/2} v(xpll.xfilter.zerop)={vdd/2+vstart/2} v(xpll.xfilter.zeron)={vdd/2-vstart/2}
.ic v(ph0)={vdd-0.275-0.275*tanh(3*cos(2*3.14159265*phase0/2500-0*0.78539816))} v(ph1)={vdd-0.275-0.275*tanh(3*cos(2*3.14159265*phase0/2500-1*0.78539816))} v(ph2)={vdd-0.275-0.275*tanh(3*cos(2*3.14159265*phase0/2500-2*0.78539816))} v(ph3)={vdd-0.275-0.275*tanh(3*cos(2*3.14159265*phase0/2500-3*0.78539816))}
.ic v(ph4)={vdd-0.275-0.275*tanh(3*cos(2*3.14159265*phase0/2500-4*0.78539816))} v(ph5)={vdd-0.275-0.275*tanh(3*cos(2*3.14159265*phase0/2500-5*0.78539816))} v(ph6)={vdd-0.275-0.275*tanh(3*cos(2*3.14159265*phase0/2500-6*0.78539816))} v(ph7)={vdd-0.275-0.275*tanh(3*cos(2*3.14159265*phase0/2500-7*0.78539816))}

.tran 1p {stop*1n} 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pll_lock.txt v(inp)-v(inn) v(xpll.refp)-v(xpll.refn) v(ph0)-v(ph4) v(ph1)-v(ph5) v(ph2)-v(ph6) v(ph3)-v(ph7) v(vcp)-v(vcn) v(vcp)+v(vcn) v(steer_level) v(hold)
.endc
.end
