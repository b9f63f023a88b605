rx_slicer decision time at 5 mv at the pins
.include benches/reference.spice

.param vdd_clk={vdd}
vdd vdd 0 {vdd}
xref ib 0 bench_iref

* 5 mv differential at the pins, sign flips every 2.5 ns
vsp srcp 0 pulse(0.205 0.195 1.0n 100p 100p 2.4n 5n)
vsn srcn 0 pulse(0.195 0.205 1.0n 100p 100p 2.4n 5n)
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

* slicer clocks through kit inverters, 90 degrees apart
vc0 c0 0 pulse({vdd} 0 2.2n 40p 40p 1.21n 2.5n)
vc2 c2 0 pulse({vdd} 0 2.825n 40p 40p 1.21n 2.5n)
vc4 c4 0 pulse({vdd} 0 3.45n 40p 40p 1.21n 2.5n)
vc6 c6 0 pulse({vdd} 0 4.075n 40p 40p 1.21n 2.5n)
xi0 k0 c0 vdd 0 sg13g2_inv_4
xi2 k2 c2 vdd 0 sg13g2_inv_4
xi4 k4 c4 vdd 0 sg13g2_inv_4
xi6 k6 c6 vdd 0 sg13g2_inv_4
vclk k0 clk0 dc 0

xs0 outp outn clk0 q0 qb0 vdd 0 rx_slicer
xs2 outp outn k2 q2 qb2 vdd 0 rx_slicer
xs4 outp outn k4 q4 qb4 vdd 0 rx_slicer
xs6 outp outn k6 q6 qb6 vdd 0 rx_slicer

* next-stage loads on the data slicer outputs
xl0 l0 q0 vdd 0 sg13g2_inv_1
xl1 l1 qb0 vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 5p 13n
let half = v(vdd)[0] / 2
meas tran t_clk_a when v(clk0)=half rise=3
meas tran t_q_a when v(q0)=half cross=1 td=$&t_clk_a
meas tran t_clk_b when v(clk0)=half rise=4
meas tran t_q_b when v(q0)=half cross=1 td=$&t_clk_b
meas tran q_clk integ i(vclk) from=t_clk_a-150p to=t_clk_a+250p
let decision_a_ps = (t_q_a - t_clk_a) * 1e12
let decision_b_ps = (t_q_b - t_clk_b) * 1e12
let decision_ps = decision_a_ps
if decision_b_ps > decision_ps
  let decision_ps = decision_b_ps
end
let clk_cap_ff = q_clk / v(vdd)[0] * 1e15
echo "decision_q_fall_ps = $&decision_a_ps"
echo "decision_q_rise_ps = $&decision_b_ps"
echo "decision_ps = $&decision_ps"
echo "slicer_clk_cap_ff = $&clk_cap_ff"
.endc
.end
