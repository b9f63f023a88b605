rx_preamp ac response with its four slicer loads
.include benches/reference.spice

vdd vdd 0 {vdd}
xref ib 0 bench_iref

* pins driven from 50 ohm, 100 mv common mode
vsp srcp 0 dc 0.2 ac 0.5
vsn srcn 0 dc 0.2 ac -0.5
rsp srcp padp 50
rsn srcn padn 50
xtp padp vdd 0 term50
xtn padn vdd 0 term50
vip padp inp dc 0
vin padn inn dc 0

xpre inp inn ib outp outn vdd 0 rx_preamp

* estimated wire to the four slicers
cwp outp 0 20f
cwn outn 0 20f

* slicer loads, clocks held low (reset)
xs0 outp outn 0 q0 qb0 vdd 0 rx_slicer
xs2 outp outn 0 q2 qb2 vdd 0 rx_slicer
xs4 outp outn 0 q4 qb4 vdd 0 rx_slicer
xs6 outp outn 0 q6 qb6 vdd 0 rx_slicer

.control
set num_threads=1
op
let cm_out = (v(outp) + v(outn)) / 2
let vsd_pair = v(xpre.tail) - v(outp)
let vsd_tail = v(vdd) - v(xpre.tail)
let vdsat_pair = @n.xpre.xm6.nsg13_lv_pmos[vdss]
let vdsat_tail = @n.xpre.xm4.nsg13_lv_pmos[vdss]
let vdsat_sink = @n.xpre.xm8.nsg13_lv_nmos[vdss]
let margin_pair = vsd_pair - vdsat_pair
let margin_tail = vsd_tail - vdsat_tail
let margin_sink = v(outp) - vdsat_sink
echo "preamp_out_cm_v = $&cm_out"
echo "preamp_vsd_pair_v = $&vsd_pair"
echo "preamp_vsd_tail_v = $&vsd_tail"
echo "preamp_vdsat_pair_v = $&vdsat_pair"
echo "preamp_pair_margin_v = $&margin_pair"
echo "preamp_tail_margin_v = $&margin_tail"
echo "preamp_sink_margin_v = $&margin_sink"

ac dec 40 1e6 20e9
let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac g0 find gain at=1e7
let g3 = g0 / sqrt(2)
meas ac f3db when gain=g3 fall=1
let yin = i(vip) / (v(inp) - v(inn)) * 2
let cin_all = imag(yin) / (2 * pi * frequency)
meas ac cin find cin_all at=4e8
let bw_mhz = f3db / 1e6
let cin_ff = cin * 1e15
echo "preamp_gain = $&g0"
echo "preamp_bandwidth_mhz = $&bw_mhz"
echo "preamp_input_cap_ff = $&cin_ff"
.endc
.end
