rx offset, preamp and four slicers, from one slow ramp at the pins
.include benches/reference.spice

* The pin differential rises from centre-span to centre+span over steps clock periods and falls back.
* Both directions are kept because a decision depends slightly on the decisions before it. The post
* script reruns this deck with a finer ramp around a slicer that reads near the limit, and rewrites
* the parameter line and the tran line below, so keep both as they are.
.param centre=0 span=0.03 steps=16
.param period=2.5n settle=5n
.param top={settle+steps*period}
.param bottom={settle+2*steps*period}
vdd vdd 0 {vdd}
xref ib 0 bench_iref

* pins, 50 ohm source into term50 and pad_esd, 100 mv common mode
vsp srcp 0 pwl(0 {0.2+centre-span} {settle} {0.2+centre-span} {top} {0.2+centre+span} {bottom} {0.2+centre-span})
vsn srcn 0 pwl(0 {0.2-centre+span} {settle} {0.2-centre+span} {top} {0.2-centre-span} {bottom} {0.2-centre+span})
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

* slicer clocks 90 degrees apart through kit inverters
vc0 c0 0 pulse({vdd} 0 1.0n 40p 40p 1.21n {period})
vc2 c2 0 pulse({vdd} 0 1.625n 40p 40p 1.21n {period})
vc4 c4 0 pulse({vdd} 0 2.25n 40p 40p 1.21n {period})
vc6 c6 0 pulse({vdd} 0 2.875n 40p 40p 1.21n {period})
xi0 k0 c0 vdd 0 sg13g2_inv_4
xi2 k2 c2 vdd 0 sg13g2_inv_4
xi4 k4 c4 vdd 0 sg13g2_inv_4
xi6 k6 c6 vdd 0 sg13g2_inv_4

xs0 outp outn k0 q0 q0b vdd 0 rx_slicer
xs2 outp outn k2 q2 q2b vdd 0 rx_slicer
xs4 outp outn k4 q4 q4b vdd 0 rx_slicer
xs6 outp outn k6 q6 q6b vdd 0 rx_slicer

* demux inputs and wire on the outputs
xl0 l0 q0 vdd 0 sg13g2_inv_1
xl2 l2 q2 vdd 0 sg13g2_inv_1
xl4 l4 q4 vdd 0 sg13g2_inv_1
xl6 l6 q6 vdd 0 sg13g2_inv_1
cq0 q0 0 10f
cq2 q2 0 10f
cq4 q4 0 10f
cq6 q6 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
shell cat /proc/loadavg
save v(padp) v(padn) v(k0) v(k2) v(k4) v(k6) v(q0) v(q2) v(q4) v(q6)
* The 50 ps step limit avoids a time step collapse in the pad diodes at ff and 110 c.
tran 100p 87.5n 0 50p
wrdata offset.txt v(padp) v(padn) v(k0) v(k2) v(k4) v(k6) v(q0) v(q2) v(q4) v(q6)
rusage time
shell cat /proc/loadavg
.endc
.end
