* the script adds the phase control phi, the code lines and the analysis
vdd vdd 0 {vdd}

* bias, clock replica leg to ground
xiref iref 0 bench_iref
xbias iref replica preamp clock_receiver xorpd0 xorpd1 xorpd2 xorpd3 charge_pump ring 0 vdd 0 bias
vreplica replica 0 0.6
vpreamp preamp 0 0.6
vring ring 0 0.6

* forwarded clock, 220 mvppd at the pins with about 45 ps edges
* the waveform starts at its mean, so the coupling networks start settled
bclkp srcp 0 v = 0.2 + 0.11 * tanh(20 * sin(2 * pi * time / 2.5n))
bclkn srcn 0 v = 0.2 - 0.11 * tanh(20 * sin(2 * pi * time / 2.5n))
rsrcp srcp inp 50
rsrcn srcn inn 50
xtp inp vdd 0 term50
xep inp vdd 0 pad_esd
xtn inn vdd 0 term50
xen inn vdd 0 pad_esd
xreceiver inp inn clock_receiver refp refn vdd 0 clk_receiver

* ring phases, ph(k) a k/8 period behind ph0, whose rising crossing is v(phi) ps after the clock's
* each goes through the ring's load resistance onto the estimated clock wire
bph0 rph0 0 v = {vdd} - 0.2 - 0.225 * (1 - tanh(3 * sin(2 * pi * (time / 2.5n - v(phi) / 2500 - 0 / 8))))
bph1 rph1 0 v = {vdd} - 0.2 - 0.225 * (1 - tanh(3 * sin(2 * pi * (time / 2.5n - v(phi) / 2500 - 1 / 8))))
bph2 rph2 0 v = {vdd} - 0.2 - 0.225 * (1 - tanh(3 * sin(2 * pi * (time / 2.5n - v(phi) / 2500 - 2 / 8))))
bph3 rph3 0 v = {vdd} - 0.2 - 0.225 * (1 - tanh(3 * sin(2 * pi * (time / 2.5n - v(phi) / 2500 - 3 / 8))))
bph4 rph4 0 v = {vdd} - 0.2 - 0.225 * (1 - tanh(3 * sin(2 * pi * (time / 2.5n - v(phi) / 2500 - 4 / 8))))
bph5 rph5 0 v = {vdd} - 0.2 - 0.225 * (1 - tanh(3 * sin(2 * pi * (time / 2.5n - v(phi) / 2500 - 5 / 8))))
bph6 rph6 0 v = {vdd} - 0.2 - 0.225 * (1 - tanh(3 * sin(2 * pi * (time / 2.5n - v(phi) / 2500 - 6 / 8))))
bph7 rph7 0 v = {vdd} - 0.2 - 0.225 * (1 - tanh(3 * sin(2 * pi * (time / 2.5n - v(phi) / 2500 - 7 / 8))))
xrring0 rph0 ph0 0 rppd w=2u l=6.2u b=0
xrring1 rph1 ph1 0 rppd w=2u l=6.2u b=0
xrring2 rph2 ph2 0 rppd w=2u l=6.2u b=0
xrring3 rph3 ph3 0 rppd w=2u l=6.2u b=0
xrring4 rph4 ph4 0 rppd w=2u l=6.2u b=0
xrring5 rph5 ph5 0 rppd w=2u l=6.2u b=0
xrring6 rph6 ph6 0 rppd w=2u l=6.2u b=0
xrring7 rph7 ph7 0 rppd w=2u l=6.2u b=0
xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring_wire

* detectors, pd j against ring phase j
xpd0 refp refn ph0 ph4 pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd0_sign xorpd0 ip in vdd 0 pll_xorpd
xpd1 refp refn ph1 ph5 pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd1_sign xorpd1 ip in vdd 0 pll_xorpd
xpd2 refp refn ph2 ph6 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd2_sign xorpd2 ip in vdd 0 pll_xorpd
xpd3 refp refn ph3 ph7 pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd3_sign xorpd3 ip in vdd 0 pll_xorpd

* pump into the filter, whose differential voltage is held at zero
* the current through vhold is the differential pump current, positive into vcp
xpump ip in charge_pump vcp vcn vdd 0 pll_chargepump
xfilter vcp vcn hold vdd 0 pll_loopfilter
vhold hold 0 0
vdiff vcp vcn dc 0
