* rx_demux24
.subckt rx_demux24 d0 d1 clk clkb q0 q1 q2 q3 vdd vss

* clock buffers, one load on each divider output
xbr clkr clk vdd vss sg13g2_buf_2
xbf clkf clkb vdd vss sg13g2_buf_2
xtie high vdd vss sg13g2_tiehi

* late clocks for d0
* d0 changes one slicer decision after phase 0, which is only a few tens of ps to 300 ps ahead of the phase 1 edge,
* so its flops sample about 400 ps later, near the middle of its 2.5 ns window. d1 is mid-window already.
xdr clkrl clkr vdd vss sg13g2_dlygate4sd3_1
xdf clkfl clkf vdd vss sg13g2_dlygate4sd3_1

* first rank, d0 on both edges and d1 on the falling edge
* The rising-edge capture of d1 is left to the output rank, where d1 already holds the last bit of the word.
xa0 a0 clkrl d0 high vdd vss sg13g2_dfrbpq_1
xa2 a2 clkfl d0 high vdd vss sg13g2_dfrbpq_1
xa1 a1 clkf d1 high vdd vss sg13g2_dfrbpq_1

* output rank in line order
xq0 q0 clkr a0 high vdd vss sg13g2_dfrbpq_1
xq1 q1 clkr a1 high vdd vss sg13g2_dfrbpq_1
xq2 q2 clkr a2 high vdd vss sg13g2_dfrbpq_1
xq3 q3 clkr d1 high vdd vss sg13g2_dfrbpq_1
.ends rx_demux24
