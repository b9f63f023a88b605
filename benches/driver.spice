driver, de-emphasis codes 0 to 15 through the serializer, both ends terminated
.include benches/reference.spice
.include benches/tx_clock.spice
.include circuits/tx_driver.spice

vdd vdd 0 {vdd}
xclk ck ckb vdd 0 bench_tx_clock

* bias block, unused outputs to ground
* the clock copies 20 mv below and above take the preamp and clock_receiver legs, equal to the clock_replica leg
xref iref 0 bench_iref
xbias iref ibias ibias_clock_low ibias_clock_high 0 0 0 0 0 0 ibias_clock vdd 0 bias

* transmit path
xdiv ckb ck clk clkb vdd 0 tx_div2
.ic v(xdiv.mn)=0 v(xdiv.m)={vdd} v(xdiv.sn)={vdd} v(xdiv.s)=0

* rtl stand-in, words 1001 and 1100 in turn, so the line repeats 10011100
* the single one and the run of three put rising and falling transitions in both ui parities
vreset reset 0 pwl(0 0 1n 0 1.04n {vdd})
xtoggle d1 d3 clk d3 reset vdd 0 sg13g2_dfrbp_1
xser vdd d1 0 d3 clk clkb ck ckb even odd even_late odd_late vdd 0 tx_ser42
xmain even odd ck ckb main vdd 0 tx_mux21
xpost odd_late even_late ck ckb post vdd 0 tx_mux21

* binary code, one step up every 9 ui
vs0 ss0 0 pwl(0 0 21.55n 0 21.59n {vdd} 32.8n {vdd} 32.84n 0 44.05n 0 44.09n {vdd} 55.3n {vdd} 55.34n 0
+ 66.55n 0 66.59n {vdd} 77.8n {vdd} 77.84n 0 89.05n 0 89.09n {vdd} 100.3n {vdd} 100.34n 0
+ 111.55n 0 111.59n {vdd} 122.8n {vdd} 122.84n 0 134.05n 0 134.09n {vdd} 145.3n {vdd} 145.34n 0
+ 156.55n 0 156.59n {vdd} 167.8n {vdd} 167.84n 0 179.05n 0 179.09n {vdd})
vs1 ss1 0 pwl(0 0 32.8n 0 32.84n {vdd} 55.3n {vdd} 55.34n 0 77.8n 0 77.84n {vdd} 100.3n {vdd} 100.34n 0
+ 122.8n 0 122.84n {vdd} 145.3n {vdd} 145.34n 0 167.8n 0 167.84n {vdd})
vs2 ss2 0 pwl(0 0 55.3n 0 55.34n {vdd} 100.3n {vdd} 100.34n 0 145.3n 0 145.34n {vdd})
vs3 ss3 0 pwl(0 0 100.3n 0 100.34n {vdd})
rs0 ss0 sel0 1k
rs1 ss1 sel1 1k
rs2 ss2 sel2 1k
rs3 ss3 sel3 1k

xdrv main post sel0 sel1 sel2 sel3 ibias txp txn vbp vdd 0 tx_driver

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

* clock driver and its replica, at vdd_clock equal to vdd and 20 mv either side
vclock vdd_clock 0 {vdd}
vclocklow vdd_clock_low 0 {vdd - 0.02}
vclockhigh vdd_clock_high 0 {vdd + 0.02}
xck ck ckb ibias_clock ctxp ctxn vdd_clock vdd bench_clock_path
xcklow ck ckb ibias_clock_low clowp clown vdd_clock_low vdd bench_clock_path
xckhigh ck ckb ibias_clock_high chighp chighn vdd_clock_high vdd bench_clock_path

* clock driver, its pads and the far end of a short wire
.subckt bench_clock_path ck ckb ibias padp padn vdd_clock vdd
xrep ibias vbp vdd_clock 0 tx_replica
xdrv ck ckb vbp padp padn vdd_clock 0 clk_driver
xtp padp vdd_clock 0 term50
xtn padn vdd_clock 0 term50
xep padp vdd_clock 0 pad_esd
xen padn vdd_clock 0 pad_esd
xwp padp farp bench_wire
xwn padn farn bench_wire
xfep farp vdd 0 pad_esd
xfen farn vdd 0 pad_esd
xftp farp vdd 0 term50
xftn farn vdd 0 term50
.ends bench_clock_path

* short bench wire, 70 ohm and 14 ps
.subckt bench_wire a b
c1 a 0 100f
r1 a m 1
l1 m b 1n
c2 b 0 100f
.ends bench_wire

* loop-gain probes, ac only
* current driven into vbp and into the ota output in turn gives the two voltage ratios whose product is
* the loop gain, so the product replica is measured with its real load and without a break in the loop.
iprobevbp 0 vbp dc 0 ac 0
iprobeamp 0 xdrv.xrep.amp dc 0 ac 0

.control
set num_threads=1
shell cat /proc/loadavg

* replica operating point
op
let rep_mv = 1000 * v(xdrv.xrep.rep)
let ref_mv = 1000 * v(ibias)
let vsd_tail = v(vdd) - v(xdrv.xrep.tail)
let vdsat_tail = @n.xdrv.xrep.xtail.nsg13_lv_pmos[vdss]
let vbp_v = v(vbp)
echo "replica_mv = $&rep_mv"
echo "replica_reference_mv = $&ref_mv"
echo "replica_tail_vsd_v = $&vsd_tail"
echo "replica_tail_vdsat_v = $&vdsat_tail"
echo "vbp_v = $&vbp_v"

* loop gain from the two probes
alter @iprobevbp[acmag] = 1
ac dec 20 100 10g
let vbp_from_vbp = v(vbp)
let amp_from_vbp = v(xdrv.xrep.amp)
alter @iprobevbp[acmag] = 0
alter @iprobeamp[acmag] = 1
ac dec 20 100 10g
let loop = -(v(vbp) / v(xdrv.xrep.amp)) * (ac1.amp_from_vbp / ac1.vbp_from_vbp)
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
alter @iprobeamp[acmag] = 0

* code sweep
save txp txn rxp rxn ck ss0 ss1 ss2 ss3 vdd ctxp ctxn clowp clown chighp chighn
+ xdrv.xseg0.tail xdrv.xseg1.tail xdrv.xseg2.tail xdrv.xseg3.tail xdrv.xsegmain.tail
+ @n.xdrv.xseg0.xtail.nsg13_lv_pmos[vdss] @n.xdrv.xseg1.xtail.nsg13_lv_pmos[vdss]
+ @n.xdrv.xseg2.xtail.nsg13_lv_pmos[vdss] @n.xdrv.xseg3.xtail.nsg13_lv_pmos[vdss]
+ @n.xdrv.xsegmain.xtail.nsg13_lv_pmos[vdss]
tran 20p 192.5n
let tx = v(txp) - v(txn)
let rx = v(rxp) - v(rxn)
let code = (v(ss0) + 2 * v(ss1) + 4 * v(ss2) + 8 * v(ss3)) / v(vdd)
let ck_rel = v(ck) / v(vdd)
let clock = v(ctxp) - v(ctxn)
let clock_low = v(clowp) - v(clown)
let clock_high = v(chighp) - v(chighn)
let margin0 = v(vdd) - v(xdrv.xseg0.tail) - @n.xdrv.xseg0.xtail.nsg13_lv_pmos[vdss]
let margin1 = v(vdd) - v(xdrv.xseg1.tail) - @n.xdrv.xseg1.xtail.nsg13_lv_pmos[vdss]
let margin2 = v(vdd) - v(xdrv.xseg2.tail) - @n.xdrv.xseg2.xtail.nsg13_lv_pmos[vdss]
let margin3 = v(vdd) - v(xdrv.xseg3.tail) - @n.xdrv.xseg3.xtail.nsg13_lv_pmos[vdss]
let marginmain = v(vdd) - v(xdrv.xsegmain.tail) - @n.xdrv.xsegmain.xtail.nsg13_lv_pmos[vdss]
set wr_vecnames
set wr_singlescale
wrdata driver_wave.txt tx rx ck_rel code clock clock_low clock_high margin0 margin1 margin2 margin3 marginmain
let simulated_ns = 1e9 * time[length(time) - 1]
let time_points = length(time)
echo "simulated_ns = $&simulated_ns"
echo "time_points = $&time_points"
rusage time
.endc
.end
