driver, de-emphasis codes 0 to 15 through the serializer, both ends terminated
.include benches/reference.spice
.include benches/tx_clock.spice
.include circuits/tx_driver.spice

vdd vdd 0 {vdd}
xref ibias 0 bench_iref
xclk ck ckb vdd 0 bench_tx_clock

* transmit path
xdiv ckb ck clk clkb vdd 0 tx_div2
.ic v(xdiv.mn)=0 v(xdiv.m)={vdd} v(xdiv.sn)={vdd} v(xdiv.s)=0

* repeated pattern 10011100, bit 4w+k on dk in word w
* the single one and the run of three put rising and falling transitions in both ui parities
vd0 src0 0 pwl(0 {vdd})
vd1 src1 0 pwl(0 0 5.2n 0 5.24n {vdd} 10.2n {vdd} 10.24n 0 15.2n 0 15.24n {vdd} 20.2n {vdd} 20.24n 0
+ 25.2n 0 25.24n {vdd} 30.2n {vdd} 30.24n 0 35.2n 0 35.24n {vdd} 40.2n {vdd} 40.24n 0
+ 45.2n 0 45.24n {vdd} 50.2n {vdd} 50.24n 0 55.2n 0 55.24n {vdd} 60.2n {vdd} 60.24n 0
+ 65.2n 0 65.24n {vdd} 70.2n {vdd} 70.24n 0 75.2n 0 75.24n {vdd} 80.2n {vdd} 80.24n 0
+ 85.2n 0 85.24n {vdd} 90.2n {vdd} 90.24n 0 95.2n 0 95.24n {vdd} 100.2n {vdd} 100.24n 0
+ 105.2n 0 105.24n {vdd} 110.2n {vdd} 110.24n 0 115.2n 0 115.24n {vdd} 120.2n {vdd} 120.24n 0
+ 125.2n 0 125.24n {vdd} 130.2n {vdd} 130.24n 0 135.2n 0 135.24n {vdd} 140.2n {vdd} 140.24n 0
+ 145.2n 0 145.24n {vdd} 150.2n {vdd} 150.24n 0 155.2n 0 155.24n {vdd} 160.2n {vdd} 160.24n 0
+ 165.2n 0 165.24n {vdd} 170.2n {vdd} 170.24n 0 175.2n 0 175.24n {vdd} 180.2n {vdd} 180.24n 0
+ 185.2n 0 185.24n {vdd} 190.2n {vdd} 190.24n 0 195.2n 0 195.24n {vdd} 200.2n {vdd} 200.24n 0)
vd2 src2 0 pwl(0 0)
vd3 src3 0 pwl(0 {vdd} 5.2n {vdd} 5.24n 0 10.2n 0 10.24n {vdd} 15.2n {vdd} 15.24n 0
+ 20.2n 0 20.24n {vdd} 25.2n {vdd} 25.24n 0 30.2n 0 30.24n {vdd} 35.2n {vdd} 35.24n 0
+ 40.2n 0 40.24n {vdd} 45.2n {vdd} 45.24n 0 50.2n 0 50.24n {vdd} 55.2n {vdd} 55.24n 0
+ 60.2n 0 60.24n {vdd} 65.2n {vdd} 65.24n 0 70.2n 0 70.24n {vdd} 75.2n {vdd} 75.24n 0
+ 80.2n 0 80.24n {vdd} 85.2n {vdd} 85.24n 0 90.2n 0 90.24n {vdd} 95.2n {vdd} 95.24n 0
+ 100.2n 0 100.24n {vdd} 105.2n {vdd} 105.24n 0 110.2n 0 110.24n {vdd} 115.2n {vdd} 115.24n 0
+ 120.2n 0 120.24n {vdd} 125.2n {vdd} 125.24n 0 130.2n 0 130.24n {vdd} 135.2n {vdd} 135.24n 0
+ 140.2n 0 140.24n {vdd} 145.2n {vdd} 145.24n 0 150.2n 0 150.24n {vdd} 155.2n {vdd} 155.24n 0
+ 160.2n 0 160.24n {vdd} 165.2n {vdd} 165.24n 0 170.2n 0 170.24n {vdd} 175.2n {vdd} 175.24n 0
+ 180.2n 0 180.24n {vdd} 185.2n {vdd} 185.24n 0 190.2n 0 190.24n {vdd} 195.2n {vdd} 195.24n 0
+ 200.2n 0 200.24n {vdd})
xf0 d0 d0b clk src0 vdd vdd 0 sg13g2_dfrbp_1
xf1 d1 d1b clk src1 vdd vdd 0 sg13g2_dfrbp_1
xf2 d2 d2b clk src2 vdd vdd 0 sg13g2_dfrbp_1
xf3 d3 d3b clk src3 vdd vdd 0 sg13g2_dfrbp_1

xser d0 d1 d2 d3 clk clkb ck ckb even odd even_late odd_late vdd 0 tx_ser42
xmain even odd ck ckb main vdd 0 tx_mux21
xpost odd_late even_late ck ckb post vdd 0 tx_mux21

* thermometer code, one more segment on inverted post every 9 ui
vs0 ss0 0 pwl(0 0 21.55n 0 21.59n {vdd})
rs0 ss0 sel0 1k
vs1 ss1 0 pwl(0 0 32.8n 0 32.84n {vdd})
rs1 ss1 sel1 1k
vs2 ss2 0 pwl(0 0 44.05n 0 44.09n {vdd})
rs2 ss2 sel2 1k
vs3 ss3 0 pwl(0 0 55.3n 0 55.34n {vdd})
rs3 ss3 sel3 1k
vs4 ss4 0 pwl(0 0 66.55n 0 66.59n {vdd})
rs4 ss4 sel4 1k
vs5 ss5 0 pwl(0 0 77.8n 0 77.84n {vdd})
rs5 ss5 sel5 1k
vs6 ss6 0 pwl(0 0 89.05n 0 89.09n {vdd})
rs6 ss6 sel6 1k
vs7 ss7 0 pwl(0 0 100.3n 0 100.34n {vdd})
rs7 ss7 sel7 1k
vs8 ss8 0 pwl(0 0 111.55n 0 111.59n {vdd})
rs8 ss8 sel8 1k
vs9 ss9 0 pwl(0 0 122.8n 0 122.84n {vdd})
rs9 ss9 sel9 1k
vs10 ss10 0 pwl(0 0 134.05n 0 134.09n {vdd})
rs10 ss10 sel10 1k
vs11 ss11 0 pwl(0 0 145.3n 0 145.34n {vdd})
rs11 ss11 sel11 1k
vs12 ss12 0 pwl(0 0 156.55n 0 156.59n {vdd})
rs12 ss12 sel12 1k
vs13 ss13 0 pwl(0 0 167.8n 0 167.84n {vdd})
rs13 ss13 sel13 1k
vs14 ss14 0 pwl(0 0 179.05n 0 179.09n {vdd})
rs14 ss14 sel14 1k
vs15 ss15 0 0
rs15 ss15 sel15 1k

xdrv main post sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ ibias txp txn vbp vdd 0 tx_driver

* pads and a short wire to the receiver
xtxtp txp vdd 0 term50
xtxtn txn vdd 0 term50
xtxep txp vdd 0 pad_esd
xtxen txn vdd 0 pad_esd
xwp txp rxp bench_wire
xwn txn rxn bench_wire
xrxep rxp vdd 0 pad_esd
xrxen rxn vdd 0 pad_esd
xrxtp rxp vdd 0 term50
xrxtn rxn vdd 0 term50

* clock driver on the same vbp, with its own pads
xck ck ckb vbp ctxp ctxn vdd 0 clk_driver
xctp ctxp vdd 0 term50
xctn ctxn vdd 0 term50
xcep ctxp vdd 0 pad_esd
xcen ctxn vdd 0 pad_esd
xcwp ctxp crxp bench_wire
xcwn ctxn crxn bench_wire
xcrep crxp vdd 0 pad_esd
xcren crxn vdd 0 pad_esd
xcrtp crxp vdd 0 term50
xcrtn crxn vdd 0 term50

* short bench wire, 70 ohm and 14 ps
.subckt bench_wire a b
c1 a 0 100f
r1 a m 1
l1 m b 1n
c2 b 0 100f
.ends bench_wire

.control
set num_threads=1

* replica loop, voltage injected at the tail gate of the replica
op
let vsd_tail = v(vdd) - v(xdrv.xrep.tail)
let rep_mv = 1000 * v(xdrv.xrep.rep)
echo "replica_mv = $&rep_mv"
echo "replica_tail_vsd_v = $&vsd_tail"
let vdsat_tail = @n.xdrv.xrep.xtail.nsg13_lv_pmos[vdss]
let vbp_v = v(vbp)
echo "replica_tail_vdsat_v = $&vdsat_tail"
echo "vbp_v = $&vbp_v"
alter @v.xdrv.xrep.vloop[acmag] = 1
ac dec 20 1k 10g
let loop = -v(vbp) / v(xdrv.xrep.gate)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac replica_unity_hz when loop_db=0
meas ac replica_phase_deg find loop_deg at=replica_unity_hz
let pm = 180 + replica_phase_deg
let unity_mhz = replica_unity_hz / 1e6
let dc_db = loop_db[0]
echo "replica_loop_db = $&dc_db"
echo "replica_unity_mhz = $&unity_mhz"
echo "replica_phase_margin_deg = $&pm"
alter @v.xdrv.xrep.vloop[acmag] = 0

tran 10p 192.5n
let tx = v(txp) - v(txn)
let rx = v(rxp) - v(rxn)
let half = 0.5 * v(vdd)
let code = 0 * half
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = code + (v(sel$i) gt half)
end
let ck_rel = v(ck) / v(vdd)
set wr_vecnames
set wr_singlescale
wrdata driver_wave.txt tx rx ck_rel code
.endc
.end
