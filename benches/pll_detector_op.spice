detector operating point with the reference balanced and fully switched both ways
.include benches/reference.spice
.include benches/pll_steer.spice

vdd vdd 0 {vdd}

* bias, clock replica leg to ground
xiref iref 0 bench_iref
xbias iref replica preamp clock_receiver xorpd0 xorpd1 xorpd2 xorpd3 charge_pump ring 0 vdd 0 bias
vreplica replica 0 0.6
vpreamp preamp 0 0.6
vclock clock_receiver 0 0.6
vring ring 0 0.6

* reference balanced until 2 ns, then 0.55 v one way and from 4 ns the other way, through the coupling
vrefp srcp 0 pwl(0 {vdd - 0.275} 2n {vdd - 0.275} 2.05n {vdd} 4n {vdd} 4.05n {vdd - 0.55})
vrefn srcn 0 pwl(0 {vdd - 0.275} 2n {vdd - 0.275} 2.05n {vdd - 0.55} 4n {vdd - 0.55} 4.05n {vdd})
xrsrcp srcp refp 0 rppd w=1u l=10.4u b=0
xrsrcn srcn refn 0 rppd w=1u l=10.4u b=0

* ring inputs static at the ring's cml levels, code 4
vhigh high 0 {vdd - 0.2}
vlow low 0 {vdd - 0.68}
xsteer pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd0_sign pd1_sign pd2_sign pd3_sign vdd 0 pll_steer steer=4
xpd0 refp refn high low pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd0_sign xorpd0 ip in vdd 0 pll_xorpd
xpd1 refp refn low high pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd1_sign xorpd1 ip in vdd 0 pll_xorpd
xpd2 refp refn high low pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd2_sign xorpd2 ip in vdd 0 pll_xorpd
xpd3 refp refn low high pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd3_sign xorpd3 ip in vdd 0 pll_xorpd

* pump and filter held at vcp = vcn
xpump ip in charge_pump vcp vcn vdd 0 pll_chargepump
xfilter vcp vcn hold vdd 0 pll_loopfilter
vhold hold 0 0
vdiff vcp vcn dc 0

.control
set num_threads=1
save v(vdd) v(xpd0.tail) v(xpd0.da) v(xpd0.db) v(xpd0.same) v(xpd0.diff) v(xpd0.folds) v(xpd0.foldd) v(xpd0.us0) v(xpd0.ud0)
save @n.xpd0.xmtail.nsg13_lv_nmos[vdss] @n.xpd0.xmrp.nsg13_lv_nmos[vdss] @n.xpd0.xmrn.nsg13_lv_nmos[vdss]
save @n.xpd0.xmrp.nsg13_lv_nmos[ids] @n.xpd0.xmrn.nsg13_lv_nmos[ids]
save @n.xpd0.xmq1.nsg13_lv_nmos[vdss] @n.xpd0.xmq3.nsg13_lv_nmos[vdss]
save @n.xpd0.xmfcass.nsg13_lv_pmos[vdss] @n.xpd0.xmfcasd.nsg13_lv_pmos[vdss]
save @n.xpd0.xmtops.nsg13_lv_pmos[vdss] @n.xpd0.xmtopd.nsg13_lv_pmos[vdss]
save @n.xpd0.xmus0.nsg13_lv_nmos[vdss] @n.xpd0.xmud0.nsg13_lv_nmos[vdss]
save @n.xpd0.xmtail.nsg13_lv_nmos[ids] @n.xpd0.xmfolds.nsg13_lv_nmos[ids] @n.xpd0.xmfoldd.nsg13_lv_nmos[ids]
tran 10p 5n 0 10p
let tail = v(xpd0.tail) - @n.xpd0.xmtail.nsg13_lv_nmos[vdss]
let pair_p = v(xpd0.da) - v(xpd0.tail) - @n.xpd0.xmrp.nsg13_lv_nmos[vdss]
let pair_n = v(xpd0.db) - v(xpd0.tail) - @n.xpd0.xmrn.nsg13_lv_nmos[vdss]
let quad_p = v(xpd0.same) - v(xpd0.da) - @n.xpd0.xmq1.nsg13_lv_nmos[vdss]
let quad_n = v(xpd0.diff) - v(xpd0.db) - @n.xpd0.xmq3.nsg13_lv_nmos[vdss]
let cascode_s = v(xpd0.same) - v(xpd0.folds) - @n.xpd0.xmfcass.nsg13_lv_pmos[vdss]
let cascode_d = v(xpd0.diff) - v(xpd0.foldd) - @n.xpd0.xmfcasd.nsg13_lv_pmos[vdss]
let source_s = v(vdd) - v(xpd0.same) - @n.xpd0.xmtops.nsg13_lv_pmos[vdss]
let source_d = v(vdd) - v(xpd0.diff) - @n.xpd0.xmtopd.nsg13_lv_pmos[vdss]
let unit_s = v(xpd0.us0) - @n.xpd0.xmus0.nsg13_lv_nmos[vdss]
let unit_d = v(xpd0.ud0) - @n.xpd0.xmud0.nsg13_lv_nmos[vdss]
meas tran tail_balanced find tail at=1.9n
meas tran tail_switched_up find tail at=3.9n
meas tran tail_switched_down find tail at=4.9n
meas tran pair_up find pair_p at=3.9n
meas tran pair_down find pair_n at=4.9n
meas tran pair_balanced find pair_p at=1.9n
meas tran quad_up find quad_p at=3.9n
meas tran quad_down find quad_n at=4.9n
meas tran cascode_least min cascode_s from=1n to=5n
meas tran cascode_least_d min cascode_d from=1n to=5n
meas tran source_least min source_s from=1n to=5n
meas tran source_least_d min source_d from=1n to=5n
meas tran unit_least min unit_s from=1n to=5n
meas tran unit_least_d min unit_d from=1n to=5n
meas tran tail_ua find @n.xpd0.xmtail.nsg13_lv_nmos[ids] at=1.9n
meas tran fold_ua find @n.xpd0.xmfolds.nsg13_lv_nmos[ids] at=1.9n
meas tran fold_low_ua min @n.xpd0.xmfolds.nsg13_lv_nmos[ids] from=1n to=5n
let values = vector(3)
let values[0] = tail_balanced
let values[1] = tail_switched_up
let values[2] = tail_switched_down
let tail_margin_v = vecmin(values)
let values[0] = pair_up
let values[1] = pair_down
let values[2] = pair_balanced
let pair_margin_v = vecmin(values)
let values[0] = quad_up
let values[1] = quad_down
let values[2] = quad_down
let quad_margin_v = vecmin(values)
let values[0] = cascode_least
let values[1] = cascode_least_d
let values[2] = cascode_least_d
let fold_cascode_margin_v = vecmin(values)
let values[0] = source_least
let values[1] = source_least_d
let values[2] = source_least_d
let fold_source_margin_v = vecmin(values)
let values[0] = unit_least
let values[1] = unit_least_d
let values[2] = unit_least_d
let unit_margin_v = vecmin(values)
let tail_ua = tail_ua * 1e6
let fold_ua = fold_ua * 1e6
let fold_low_ua = fold_low_ua * 1e6
echo "detector_tail_margin_v = $&tail_margin_v"
echo "detector_pair_margin_v = $&pair_margin_v"
echo "detector_quad_margin_v = $&quad_margin_v"
echo "detector_fold_cascode_margin_v = $&fold_cascode_margin_v"
echo "detector_fold_source_margin_v = $&fold_source_margin_v"
echo "detector_unit_margin_v = $&unit_margin_v"
echo "detector_tail_ua = $&tail_ua"
echo "detector_fold_ua = $&fold_ua"
echo "detector_fold_low_ua = $&fold_low_ua"
.endc
.end
