* lane
.subckt lane ck ckb d0 d1 d2 d3 clk200 ibias sel0 sel1 sel2 sel3 b0 b1 b2 b3 hold
+ pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd1_w0 pd1_w1 pd1_w2 pd1_w3
+ pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7
+ pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd0_sign pd1_sign pd2_sign pd3_sign
+ left_p left_n right_p right_n q0 q1 q2 q3 e0 e1 e2 e3 vdd_tx vdd_rx vdd_clock vdd_pll vdd_other vss

* transmit bit
xtxdiv ckb ck clk200 clk200b vdd_tx vss tx_div2
xser d0 d1 d2 d3 clk200 clk200b ck ckb even odd even_late odd_late vdd_tx vss tx_ser42
xmain even odd ck ckb main vdd_tx vss tx_mux21
xpost odd_late even_late ck ckb post vdd_tx vss tx_mux21
xdriver main post sel0 sel1 sel2 sel3 ibias_replica txp txn vbp vdd_tx vss tx_driver

* transmit pads
xt_txp txp vdd_tx vss term50
xe_txp txp vdd_tx vss pad_esd
xt_txn txn vdd_tx vss term50
xe_txn txn vdd_tx vss pad_esd
xt_ctxp ctxp vdd_clock vss term50
xe_ctxp ctxp vdd_clock vss pad_esd
xt_ctxn ctxn vdd_clock vss term50
xe_ctxn ctxn vdd_clock vss pad_esd

* forwarded clock
* a replica of its own on vdd_clock, so the clock swing does not follow vdd_clock less vdd_tx
xclkrep ibias_clock vbp_clock vdd_clock vss tx_replica
xclkdrv ck ckb vbp_clock ctxp ctxn vdd_clock vss clk_driver

* board, neighbours at the connectors
xchannel txp txn rxp rxn ctxp ctxn crxp crxn left_p left_n left_far_p left_far_n
+ right_p right_n right_far_p right_far_n vss channel

* pads of the neighbouring transmitters
xt_left_p left_p vdd_other vss term50
xe_left_p left_p vdd_other vss pad_esd
xt_left_n left_n vdd_other vss term50
xe_left_n left_n vdd_other vss pad_esd
xt_right_p right_p vdd_other vss term50
xe_right_p right_p vdd_other vss pad_esd
xt_right_n right_n vdd_other vss term50
xe_right_n right_n vdd_other vss pad_esd

* receive pads, neighbours end in their own pads
xt_rxp rxp vdd_rx vss term50
xe_rxp rxp vdd_rx vss pad_esd
xt_rxn rxn vdd_rx vss term50
xe_rxn rxn vdd_rx vss pad_esd
xt_crxp crxp vdd_pll vss term50
xe_crxp crxp vdd_pll vss pad_esd
xt_crxn crxn vdd_pll vss term50
xe_crxn crxn vdd_pll vss pad_esd
xt_left_far_p left_far_p vdd_other vss term50
xe_left_far_p left_far_p vdd_other vss pad_esd
xt_left_far_n left_far_n vdd_other vss term50
xe_left_far_n left_far_n vdd_other vss pad_esd
xt_right_far_p right_far_p vdd_other vss term50
xe_right_far_p right_far_p vdd_other vss pad_esd
xt_right_far_n right_far_n vdd_other vss term50
xe_right_far_n right_far_n vdd_other vss pad_esd

* bias
xbias ibias ibias_replica ibias_preamp ibias_receiver ibias_pd0 ibias_pd1 ibias_pd2 ibias_pd3 ibias_pump ibias_ring
+ ibias_clock vdd_pll vss bias

* clock path
xpll crxp crxn pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd1_w0 pd1_w1 pd1_w2 pd1_w3
+ pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd3_w0 pd3_w1
+ pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd0_sign pd1_sign pd2_sign pd3_sign b0 b1 b2 b3 hold
+ ibias_receiver ibias_pd0 ibias_pd1 ibias_pd2 ibias_pd3 ibias_pump ibias_ring ph0 ph1 ph2 ph3 ph4
+ ph5 ph6 ph7 vcp vcn vdd_pll vss pll

* estimated clock wire to the eight bits
xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss ring_wire

* receive bit
xpre rxp rxn ibias_preamp prep pren vdd_rx vss rx_preamp
xc0 ph0 ph4 sc0 vdd_rx vss cml2cmos
xc4 ph4 ph0 sc4 vdd_rx vss cml2cmos
xc2 ph2 ph6 sc2 vdd_rx vss cml2cmos
xc6 ph6 ph2 sc6 vdd_rx vss cml2cmos
cw_sc0 sc0 vss 20f  $ wire, cml2cmos to slicer
cw_sc4 sc4 vss 20f  $ wire, cml2cmos to slicer
cw_sc2 sc2 vss 20f  $ wire, cml2cmos to slicer
cw_sc6 sc6 vss 20f  $ wire, cml2cmos to slicer
xs0 prep pren sc0 s0 s0b vdd_rx vss rx_slicer
xs4 prep pren sc4 s4 s4b vdd_rx vss rx_slicer
xs2 prep pren sc2 s2 s2b vdd_rx vss rx_slicer
xs6 prep pren sc6 s6 s6b vdd_rx vss rx_slicer

* demux clock from ring phase 1
xc1 ph1 ph5 sc1 vdd_rx vss cml2cmos
xc1b sc1b sc1 vdd_rx vss sg13g2_inv_2
xrxdiv sc1 sc1b rclk rclkb vdd_rx vss tx_div2

* first-rank clocks, a delay cell for the data and rclk retimed on phase 4 for the edges
* The latch is open only while sc4 is high, when rclk is steady, so eclk follows rclk and the edge words keep the data words' boundary.
xdly rclkd rclk vdd_rx vss sg13g2_dlygate4sd3_1
xret eclk rclk sc4 vdd_rx vss sg13g2_dlhq_1
xdata s0 s4 rclk rclkd q0 q1 q2 q3 vdd_rx vss rx_demux24
xedge s2 s6 rclk eclk e0 e1 e2 e3 vdd_rx vss rx_demux24

* 4:8 stage inputs, an inverter each for the d pin of its flop
xl_q0 l_q0 q0 vdd_other vss sg13g2_inv_1
xl_q1 l_q1 q1 vdd_other vss sg13g2_inv_1
xl_q2 l_q2 q2 vdd_other vss sg13g2_inv_1
xl_q3 l_q3 q3 vdd_other vss sg13g2_inv_1
xl_e0 l_e0 e0 vdd_other vss sg13g2_inv_1
xl_e1 l_e1 e1 vdd_other vss sg13g2_inv_1
xl_e2 l_e2 e2 vdd_other vss sg13g2_inv_1
xl_e3 l_e3 e3 vdd_other vss sg13g2_inv_1

* slicer clocks of the seven other bits, one instance for each phase pair
xo0 ph0 ph4 o0 vdd_other vss cml2cmos m=7
co0 o0 vss 371f  $ seven slicer clock pins of 33 ff at the worst corner and 20 ff of wire each
xo4 ph4 ph0 o4 vdd_other vss cml2cmos m=7
co4 o4 vss 371f  $ seven slicer clock pins of 33 ff at the worst corner and 20 ff of wire each
xo2 ph2 ph6 o2 vdd_other vss cml2cmos m=7
co2 o2 vss 371f  $ seven slicer clock pins of 33 ff at the worst corner and 20 ff of wire each
xo6 ph6 ph2 o6 vdd_other vss cml2cmos m=7
co6 o6 vss 371f  $ seven slicer clock pins of 33 ff at the worst corner and 20 ff of wire each

* demux clock converters of the seven other bits
xo1 ph1 ph5 o1 vdd_other vss cml2cmos m=7
co1 o1 vss 371f

* dummy converters, pll load, so that every ring phase carries sixteen inputs
xd5 ph5 ph1 dm5 vdd_pll vss cml2cmos m=8
cd5 dm5 vss 424f
xd3 ph3 ph7 dm3 vdd_pll vss cml2cmos m=8
cd3 dm3 vss 424f
xd7 ph7 ph3 dm7 vdd_pll vss cml2cmos m=8
cd7 dm7 vss 424f
.ends lane
