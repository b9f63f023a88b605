* rx_demux24
.subckt rx_demux24 d0 d1 clk sclk q0 q1 q2 q3 vdd vss

* clocks, output rank on clk and first rank on both edges of sclk
xbw word clk vdd vss sg13g2_buf_2
xiw wordb word vdd vss sg13g2_inv_2
xif fall sclk vdd vss sg13g2_inv_2
xir rise fall vdd vss sg13g2_inv_2

* first rank, d0 on both edges of sclk and d1 on its falling edge
* The capture of d1 on the rising edge is left to the output rank, where d1 already holds the last bit of the word.
xa0t1 d0 fall a0m vss sg13_lv_nmos w=0.42u l=0.13u  $ pass gate into one inverter and a keeper
xa0t2 d0 rise a0m vdd sg13_lv_pmos w=0.42u l=0.13u
xa0i1 a0mb a0m vss vss sg13_lv_nmos w=0.42u l=0.13u  $ drives the slave pass gate
xa0i2 a0mb a0m vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xa0f1 a0mf a0mb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ feedback only holds the node, so minimum
xa0f2 a0mf a0mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xa0f3 a0mf rise a0m vss sg13_lv_nmos w=0.3u l=0.13u
xa0f4 a0mf fall a0m vdd sg13_lv_pmos w=0.3u l=0.13u
xa0t3 a0mb rise a0s vss sg13_lv_nmos w=0.42u l=0.13u
xa0t4 a0mb fall a0s vdd sg13_lv_pmos w=0.42u l=0.13u
xa0i3 a0 a0s vss vss sg13_lv_nmos w=0.42u l=0.13u  $ output rank pass gate and wire
xa0i4 a0 a0s vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xa0f5 a0sf a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa0f6 a0sf a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xa0f7 a0sf fall a0s vss sg13_lv_nmos w=0.3u l=0.13u
xa0f8 a0sf rise a0s vdd sg13_lv_pmos w=0.3u l=0.13u

* a1 and a2 repeat these sizes
xa1t1 d1 rise a1m vss sg13_lv_nmos w=0.42u l=0.13u
xa1t2 d1 fall a1m vdd sg13_lv_pmos w=0.42u l=0.13u
xa1i1 a1mb a1m vss vss sg13_lv_nmos w=0.42u l=0.13u
xa1i2 a1mb a1m vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xa1f1 a1mf a1mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xa1f2 a1mf a1mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xa1f3 a1mf fall a1m vss sg13_lv_nmos w=0.3u l=0.13u
xa1f4 a1mf rise a1m vdd sg13_lv_pmos w=0.3u l=0.13u
xa1t3 a1mb fall a1s vss sg13_lv_nmos w=0.42u l=0.13u
xa1t4 a1mb rise a1s vdd sg13_lv_pmos w=0.42u l=0.13u
xa1i3 a1 a1s vss vss sg13_lv_nmos w=0.42u l=0.13u
xa1i4 a1 a1s vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xa1f5 a1sf a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa1f6 a1sf a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xa1f7 a1sf rise a1s vss sg13_lv_nmos w=0.3u l=0.13u
xa1f8 a1sf fall a1s vdd sg13_lv_pmos w=0.3u l=0.13u

xa2t1 d0 rise a2m vss sg13_lv_nmos w=0.42u l=0.13u
xa2t2 d0 fall a2m vdd sg13_lv_pmos w=0.42u l=0.13u
xa2i1 a2mb a2m vss vss sg13_lv_nmos w=0.42u l=0.13u
xa2i2 a2mb a2m vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xa2f1 a2mf a2mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xa2f2 a2mf a2mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xa2f3 a2mf fall a2m vss sg13_lv_nmos w=0.3u l=0.13u
xa2f4 a2mf rise a2m vdd sg13_lv_pmos w=0.3u l=0.13u
xa2t3 a2mb fall a2s vss sg13_lv_nmos w=0.42u l=0.13u
xa2t4 a2mb rise a2s vdd sg13_lv_pmos w=0.42u l=0.13u
xa2i3 a2 a2s vss vss sg13_lv_nmos w=0.42u l=0.13u
xa2i4 a2 a2s vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xa2f5 a2sf a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa2f6 a2sf a2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xa2f7 a2sf rise a2s vss sg13_lv_nmos w=0.3u l=0.13u
xa2f8 a2sf fall a2s vdd sg13_lv_pmos w=0.3u l=0.13u

* output rank in line order, sized as a0 but for the output inverters
xq0t1 a0 wordb q0m vss sg13_lv_nmos w=0.42u l=0.13u
xq0t2 a0 word q0m vdd sg13_lv_pmos w=0.42u l=0.13u
xq0i1 q0mb q0m vss vss sg13_lv_nmos w=0.42u l=0.13u
xq0i2 q0mb q0m vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xq0f1 q0mf q0mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xq0f2 q0mf q0mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq0f3 q0mf word q0m vss sg13_lv_nmos w=0.3u l=0.13u
xq0f4 q0mf wordb q0m vdd sg13_lv_pmos w=0.3u l=0.13u
xq0t3 q0mb word q0s vss sg13_lv_nmos w=0.42u l=0.13u
xq0t4 q0mb wordb q0s vdd sg13_lv_pmos w=0.42u l=0.13u
xq0i3 q0 q0s vss vss sg13_lv_nmos w=0.74u l=0.13u  $ 4:8 flop pin and wire
xq0i4 q0 q0s vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xq0f5 q0sf q0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xq0f6 q0sf q0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq0f7 q0sf wordb q0s vss sg13_lv_nmos w=0.3u l=0.13u
xq0f8 q0sf word q0s vdd sg13_lv_pmos w=0.3u l=0.13u

xq1t1 a1 wordb q1m vss sg13_lv_nmos w=0.42u l=0.13u
xq1t2 a1 word q1m vdd sg13_lv_pmos w=0.42u l=0.13u
xq1i1 q1mb q1m vss vss sg13_lv_nmos w=0.42u l=0.13u
xq1i2 q1mb q1m vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xq1f1 q1mf q1mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xq1f2 q1mf q1mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq1f3 q1mf word q1m vss sg13_lv_nmos w=0.3u l=0.13u
xq1f4 q1mf wordb q1m vdd sg13_lv_pmos w=0.3u l=0.13u
xq1t3 q1mb word q1s vss sg13_lv_nmos w=0.42u l=0.13u
xq1t4 q1mb wordb q1s vdd sg13_lv_pmos w=0.42u l=0.13u
xq1i3 q1 q1s vss vss sg13_lv_nmos w=0.74u l=0.13u
xq1i4 q1 q1s vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xq1f5 q1sf q1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xq1f6 q1sf q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq1f7 q1sf wordb q1s vss sg13_lv_nmos w=0.3u l=0.13u
xq1f8 q1sf word q1s vdd sg13_lv_pmos w=0.3u l=0.13u

xq2t1 a2 wordb q2m vss sg13_lv_nmos w=0.42u l=0.13u
xq2t2 a2 word q2m vdd sg13_lv_pmos w=0.42u l=0.13u
xq2i1 q2mb q2m vss vss sg13_lv_nmos w=0.42u l=0.13u
xq2i2 q2mb q2m vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xq2f1 q2mf q2mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xq2f2 q2mf q2mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq2f3 q2mf word q2m vss sg13_lv_nmos w=0.3u l=0.13u
xq2f4 q2mf wordb q2m vdd sg13_lv_pmos w=0.3u l=0.13u
xq2t3 q2mb word q2s vss sg13_lv_nmos w=0.42u l=0.13u
xq2t4 q2mb wordb q2s vdd sg13_lv_pmos w=0.42u l=0.13u
xq2i3 q2 q2s vss vss sg13_lv_nmos w=0.74u l=0.13u
xq2i4 q2 q2s vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xq2f5 q2sf q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xq2f6 q2sf q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq2f7 q2sf wordb q2s vss sg13_lv_nmos w=0.3u l=0.13u
xq2f8 q2sf word q2s vdd sg13_lv_pmos w=0.3u l=0.13u

xq3t1 d1 wordb q3m vss sg13_lv_nmos w=0.42u l=0.13u
xq3t2 d1 word q3m vdd sg13_lv_pmos w=0.42u l=0.13u
xq3i1 q3mb q3m vss vss sg13_lv_nmos w=0.42u l=0.13u
xq3i2 q3mb q3m vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xq3f1 q3mf q3mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xq3f2 q3mf q3mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq3f3 q3mf word q3m vss sg13_lv_nmos w=0.3u l=0.13u
xq3f4 q3mf wordb q3m vdd sg13_lv_pmos w=0.3u l=0.13u
xq3t3 q3mb word q3s vss sg13_lv_nmos w=0.42u l=0.13u
xq3t4 q3mb wordb q3s vdd sg13_lv_pmos w=0.42u l=0.13u
xq3i3 q3 q3s vss vss sg13_lv_nmos w=0.74u l=0.13u
xq3i4 q3 q3s vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xq3f5 q3sf q3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xq3f6 q3sf q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq3f7 q3sf wordb q3s vss sg13_lv_nmos w=0.3u l=0.13u
xq3f8 q3sf word q3s vdd sg13_lv_pmos w=0.3u l=0.13u
.ends rx_demux24
