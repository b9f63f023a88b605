# rx_demux24 setup of the even slicer output

The first rx_demux24 clocked every first-rank flop directly from the rx_div2 edges. In the receive path bench at tt (`signoff sim build/dev/rx.toml path --corner tt`), with 0 errors in 132 bits at both 100 and 20 mVppd, the even slicer output d0 changed only 119 ps (100 mVppd) and 78 ps (20 mVppd) before the demux clock edge at its pins. The phase 1 edge sits 312 ps after phase 0, but the slicer decision time is longer than the rx_div2 clock-to-output delay, so most of that spacing is used up, and a slow decision at a small input or a slow corner would miss the edge. The flops that took d0 were then clocked through a kit delay cell (sg13g2_dlygate4sd3_1, about 400 ps at tt), which moves their sampling point towards the middle of the 2.5 ns window of d0.

The demux now has a first-rank clock pin of its own (sclk). The data demux gets rclk through the same delay cell on that pin, so the odd output d1 is also captured on the delayed falling edge. The worst hold of the data demux falls from about 900 ps to between 476.8 ps (ss_hot) and 691.2 ps (ff_cold), which still leaves every flop far from the slicer transition.
