tx_serializer, prbs7 through tx_div2, tx_ser42 and the main and post tx_mux21
.include benches/tx_clock.spice

vdd vdd 0 {vdd}
xclk ck ckb vdd 0 bench_tx_clock

* divided clock, toggling on the falling edge of ck
xdiv ckb ck clk clkb vdd 0 tx_div2

* rtl 8:4 stand-in, prbs7 words retimed by kit flops
* line bit 4w+k of prbs7(seed 0x7f) sits on dk in word w, words change 0.2 ns after a rising ck edge
vd0 src0 0 pwl(0 0 15.2n 0 15.24n {vdd} 20.2n {vdd} 20.24n 0 25.2n 0 25.24n {vdd} 35.2n {vdd}
+ 35.24n 0 45.2n 0 45.24n {vdd} 60.2n {vdd} 60.24n 0 65.2n 0 65.24n {vdd} 70.2n {vdd} 70.24n 0
+ 75.2n 0 75.24n {vdd} 80.2n {vdd} 80.24n 0 90.2n 0 90.24n {vdd} 115.2n {vdd} 115.24n 0 120.2n 0
+ 120.24n {vdd} 125.2n {vdd} 125.24n 0 145.2n 0 145.24n {vdd} 160.2n {vdd} 160.24n 0 175.2n 0
+ 175.24n {vdd} 180.2n {vdd} 180.24n 0 190.2n 0 190.24n {vdd} 195.2n {vdd} 195.24n 0)
vd1 src1 0 pwl(0 0 15.2n 0 15.24n {vdd} 20.2n {vdd} 20.24n 0 30.2n 0 30.24n {vdd} 35.2n {vdd}
+ 35.24n 0 45.2n 0 45.24n {vdd} 55.2n {vdd} 55.24n 0 60.2n 0 60.24n {vdd} 70.2n {vdd} 70.24n 0
+ 75.2n 0 75.24n {vdd} 80.2n {vdd} 80.24n 0 85.2n 0 85.24n {vdd} 95.2n {vdd} 95.24n 0 100.2n 0
+ 100.24n {vdd} 120.2n {vdd} 120.24n 0 125.2n 0 125.24n {vdd} 135.2n {vdd} 135.24n 0 150.2n 0
+ 150.24n {vdd} 160.2n {vdd} 160.24n 0 165.2n 0 165.24n {vdd} 170.2n {vdd} 170.24n 0 180.2n 0
+ 180.24n {vdd} 185.2n {vdd} 185.24n 0 190.2n 0 190.24n {vdd})
vd2 src2 0 pwl(0 0 5.2n 0 5.24n {vdd} 10.2n {vdd} 10.24n 0 20.2n 0 20.24n {vdd} 25.2n {vdd} 25.24n 0
+ 30.2n 0 30.24n {vdd} 45.2n {vdd} 45.24n 0 50.2n 0 50.24n {vdd} 65.2n {vdd} 65.24n 0 75.2n 0
+ 75.24n {vdd} 85.2n {vdd} 85.24n 0 95.2n 0 95.24n {vdd} 100.2n {vdd} 100.24n 0 105.2n 0
+ 105.24n {vdd} 110.2n {vdd} 110.24n 0 115.2n 0 115.24n {vdd} 120.2n {vdd} 120.24n 0 125.2n 0
+ 125.24n {vdd} 160.2n {vdd} 160.24n 0 190.2n 0 190.24n {vdd} 195.2n {vdd} 195.24n 0)
vd3 src3 0 pwl(0 0 30.2n 0 30.24n {vdd} 35.2n {vdd} 35.24n 0 60.2n 0 60.24n {vdd} 70.2n {vdd}
+ 70.24n 0 90.2n 0 90.24n {vdd} 95.2n {vdd} 95.24n 0 100.2n 0 100.24n {vdd} 105.2n {vdd} 105.24n 0
+ 120.2n 0 120.24n {vdd} 140.2n {vdd} 140.24n 0 150.2n 0 150.24n {vdd} 155.2n {vdd} 155.24n 0
+ 170.2n 0 170.24n {vdd} 175.2n {vdd} 175.24n 0 180.2n 0 180.24n {vdd} 190.2n {vdd} 190.24n 0)
xf0 d0 d0b clk src0 vdd vdd 0 sg13g2_dfrbp_1
xf1 d1 d1b clk src1 vdd vdd 0 sg13g2_dfrbp_1
xf2 d2 d2b clk src2 vdd vdd 0 sg13g2_dfrbp_1
xf3 d3 d3b clk src3 vdd vdd 0 sg13g2_dfrbp_1

xser d0 d1 d2 d3 clk clkb ck ckb even odd even_late odd_late vdd 0 tx_ser42
xmain even odd ck ckb main vdd 0 tx_mux21
xpost odd_late even_late ck ckb post vdd 0 tx_mux21

* 32 predrivers, sel low, and the estimated wire to them
xpd main post 0 gp gn vdd 0 tx_predriver m=32
cwm main 0 60f
cwp post 0 60f

* start-up copies of the divider from both states, each with the four flops as load
xdlo ckb ck qlo qblo vdd 0 tx_div2
xdhi ckb ck qhi qbhi vdd 0 tx_div2
xglo qlo_load qlo vdd 0 bench_clock_pin_load
xghi qhi_load qhi vdd 0 bench_clock_pin_load
.subckt bench_clock_pin_load out in vdd vss
* the clock pin of sg13g2_dfrbp_1 is one inv_1
x0 out in vdd vss sg13g2_inv_1
x1 out in vdd vss sg13g2_inv_1
x2 out in vdd vss sg13g2_inv_1
x3 out in vdd vss sg13g2_inv_1
.ends bench_clock_pin_load

* the main divider starts balanced at mid-supply, the copies in either state
.ic v(xdiv.m)={vdd/2} v(xdiv.mn)={vdd/2} v(xdiv.s)={vdd/2} v(xdiv.sn)={vdd/2}
.ic v(xdlo.mn)=0 v(xdlo.m)={vdd} v(xdlo.sn)={vdd} v(xdlo.s)=0
.ic v(xdhi.mn)={vdd} v(xdhi.m)=0 v(xdhi.sn)=0 v(xdhi.s)={vdd}

.control
set num_threads=1
tran 10p 190n
set wr_vecnames
set wr_singlescale
wrdata serializer.txt v(vdd) v(ck) v(clk) v(main) v(post) v(even) v(odd) v(even_late) v(odd_late) v(qlo) v(qhi)
.endc
.end
