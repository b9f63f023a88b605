clock replica loop gain, clock driver on its own replica at vdd_clock, pads terminated at both ends
.include benches/reference.spice

vdd vdd 0 {vdd}
vclock vdd_clock 0 {vdd}
xref iref 0 bench_iref
xbias iref 0 0 0 0 0 0 0 0 0 ibias vdd 0 bias

* replica and driver, padp held high
xrep ibias vbp vdd_clock 0 tx_replica
vclk clk 0 {vdd}
vclkb clkb 0 0
xdrv clk clkb vbp padp padn vdd_clock 0 clk_driver
xtp1 padp vdd_clock 0 term50
xtp2 padp vdd_clock 0 term50
xtn1 padn vdd_clock 0 term50
xtn2 padn vdd_clock 0 term50
xep padp vdd_clock 0 pad_esd
xen padn vdd_clock 0 pad_esd

* loop-gain probes, as in the driver testbench
iprobevbp 0 vbp dc 0 ac 0
iprobeamp 0 xrep.amp dc 0 ac 0

.control
set num_threads=1
shell cat /proc/loadavg

* operating point at vdd_clock equal to vdd
op
let rep_mv = 1000 * v(xrep.rep)
let ref_mv = 1000 * v(ibias)
let vbp_v = v(vbp)
let vsd_tail = v(vdd_clock) - v(xrep.tail)
let vdsat_tail = @n.xrep.xtail.nsg13_lv_pmos[vdss]
let pad_mv = 1000 * (v(padp) - v(padn))
let nominal_supply = v(vdd_clock)
echo "clock_replica_mv = $&rep_mv"
echo "clock_replica_reference_mv = $&ref_mv"
echo "clock_vbp_v = $&vbp_v"
echo "clock_replica_tail_vsd_v = $&vsd_tail"
echo "clock_replica_tail_vdsat_v = $&vdsat_tail"
echo "clock_pad_static_mv = $&pad_mv"

* loop gain from the two probes
alter @iprobevbp[acmag] = 1
ac dec 20 100 10g
let vbp_from_vbp = v(vbp)
let amp_from_vbp = v(xrep.amp)
alter @iprobevbp[acmag] = 0
alter @iprobeamp[acmag] = 1
ac dec 20 100 10g
let loop = -(v(vbp) / v(xrep.amp)) * (ac1.amp_from_vbp / ac1.vbp_from_vbp)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac clock_replica_unity_hz when loop_db=0
meas ac clock_replica_phase_deg find loop_deg at=clock_replica_unity_hz
let pm = 180 + clock_replica_phase_deg
let unity_mhz = clock_replica_unity_hz / 1e6
let dc_db = loop_db[0]
let points = length(frequency)
echo "clock_replica_loop_db = $&dc_db"
echo "clock_replica_unity_mhz = $&unity_mhz"
echo "clock_replica_phase_margin_deg = $&pm"
echo "frequency_points = $&points"

* static pad level with vdd_clock 60 and 20 mv either side of vdd
let supply = op1.nominal_supply - 0.06
alter vclock dc = $&supply
op
let level_mv = 1000 * (v(padp) - v(padn))
echo "clock_pad_static_low60_mv = $&level_mv"

let supply = op1.nominal_supply - 0.02
alter vclock dc = $&supply
op
let level_mv = 1000 * (v(padp) - v(padn))
echo "clock_pad_static_low20_mv = $&level_mv"

let supply = op1.nominal_supply + 0.02
alter vclock dc = $&supply
op
let level_mv = 1000 * (v(padp) - v(padn))
echo "clock_pad_static_high20_mv = $&level_mv"

let supply = op1.nominal_supply + 0.06
alter vclock dc = $&supply
op
let level_mv = 1000 * (v(padp) - v(padn))
echo "clock_pad_static_high60_mv = $&level_mv"

rusage time
shell cat /proc/loadavg
.endc
.end
