* pll
.subckt pll inp inn pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd0_sign pd1_sign pd2_sign pd3_sign b0 b1 b2 b3 hold clock_receiver xorpd0 xorpd1 xorpd2 xorpd3 charge_pump ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vcp vcn vdd vss

* forwarded clock
xreceiver inp inn clock_receiver refp refn vdd vss clk_receiver

* phase detectors, pd j against ring phase j
xpd0 refp refn ph0 ph4 pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd0_sign xorpd0 ip in vdd vss pll_xorpd
xpd1 refp refn ph1 ph5 pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd1_sign xorpd1 ip in vdd vss pll_xorpd
xpd2 refp refn ph2 ph6 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd2_sign xorpd2 ip in vdd vss pll_xorpd
xpd3 refp refn ph3 ph7 pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd3_sign xorpd3 ip in vdd vss pll_xorpd

* loop
xpump ip in charge_pump vcp vcn vdd vss pll_chargepump
xfilter vcp vcn hold vdd vss pll_loopfilter
xring vcp vcn b0 b1 b2 b3 ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss pll_ring
.ends pll
