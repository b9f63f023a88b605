rx receive path, PRBS7 at 800 Mb/s from the pins to the demux outputs
.include benches/reference.spice
.include benches/rx_prbs7_source.spice

.param swing=0.1
vdd vdd 0 {vdd}
xref ib 0 bench_iref

* pins, 50 ohm source, 100 mv common mode
xsrc srcp srcn 0 rx_prbs7_source swing={swing} common=0.2
rsp srcp padp 50
rsn srcn padn 50
xtp padp vdd 0 term50
xtn padn vdd 0 term50
xep padp vdd 0 pad_esd
xen padn vdd 0 pad_esd

xpre padp padn ib outp outn vdd 0 rx_preamp
* estimated wire to the four slicers
cwp outp 0 20f
cwn outn 0 20f

* ring phase stand-ins, kit inverters as the clock drivers
* The ph0 edge is placed at the eye centre after the preamp delay, and the others follow at 312.5 ps a phase.
.param ph0=2.675n
vc0 c0 0 pulse({vdd} 0 {ph0} 40p 40p 1.21n 2.5n)
vc1 c1 0 pulse({vdd} 0 {ph0+312.5p} 40p 40p 1.21n 2.5n)
vc2 c2 0 pulse({vdd} 0 {ph0+625p} 40p 40p 1.21n 2.5n)
vc4 c4 0 pulse({vdd} 0 {ph0+1250p} 40p 40p 1.21n 2.5n)
vc5 c5 0 pulse({vdd} 0 {ph0+1562.5p} 40p 40p 1.21n 2.5n)
vc6 c6 0 pulse({vdd} 0 {ph0+1875p} 40p 40p 1.21n 2.5n)
xi0 k0 c0 vdd 0 sg13g2_inv_4
xi1 k1 c1 vdd 0 sg13g2_inv_4
xi2 k2 c2 vdd 0 sg13g2_inv_4
xi4 k4 c4 vdd 0 sg13g2_inv_4
xi5 k5 c5 vdd 0 sg13g2_inv_4
xi6 k6 c6 vdd 0 sg13g2_inv_4

* data slicers at phases 0 and 4, edge slicers at 2 and 6
xs0 outp outn k0 s0 s0b vdd 0 rx_slicer
xs4 outp outn k4 s4 s4b vdd 0 rx_slicer
xs2 outp outn k2 s2 s2b vdd 0 rx_slicer
xs6 outp outn k6 s6 s6b vdd 0 rx_slicer
* estimated wire to the demuxes
cs0 s0 0 10f
cs4 s4 0 10f
cs2 s2 0 10f
cs6 s6 0 10f

* rx_div2 from phase 1
xdiv k1 k5 dclk dclkb vdd 0 tx_div2

* first-rank clocks, a delay cell for the data and dclk retimed on phase 4 for the edges
xdly dclkd dclk vdd 0 sg13g2_dlygate4sd3_1
xret eclk dclk k4 vdd 0 sg13g2_dlhq_1

xdd s0 s4 dclk dclkd q0 q1 q2 q3 vdd 0 rx_demux24
xde s2 s6 dclk eclk e0 e1 e2 e3 vdd 0 rx_demux24

* d inputs of the 4:8 flops, as inverters of the same size
xl0 l0 q0 vdd 0 sg13g2_inv_1
xl1 l1 q1 vdd 0 sg13g2_inv_1
xl2 l2 q2 vdd 0 sg13g2_inv_1
xl3 l3 q3 vdd 0 sg13g2_inv_1
xl4 l4 e0 vdd 0 sg13g2_inv_1
xl5 l5 e1 vdd 0 sg13g2_inv_1
xl6 l6 e2 vdd 0 sg13g2_inv_1
xl7 l7 e3 vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option noinit
save v(dclk) v(s0) v(s4) v(s2) v(s6) v(q0) v(q1) v(q2) v(q3) v(e0) v(e1) v(e2) v(e3) v(padp) v(padn) v(xdd.rise) v(xdd.fall) v(xdd.word) v(xde.rise) v(xde.fall) v(xde.word)
tran 10p 182n
wrdata rx_path_100mv.txt v(dclk) v(s0) v(s4) v(s2) v(s6) v(q0) v(q1) v(q2) v(q3) v(e0) v(e1) v(e2) v(e3) v(padp) v(padn) v(xdd.rise) v(xdd.fall) v(xdd.word) v(xde.rise) v(xde.fall) v(xde.word)
rusage time
alterparam swing=0.02
reset
tran 10p 182n
wrdata rx_path_20mv.txt v(dclk) v(s0) v(s4) v(s2) v(s6) v(q0) v(q1) v(q2) v(q3) v(e0) v(e1) v(e2) v(e3) v(padp) v(padn) v(xdd.rise) v(xdd.fall) v(xdd.word) v(xde.rise) v(xde.fall) v(xde.word)
rusage time
.endc
.end
