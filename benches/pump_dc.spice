pump dc sweep of vcp - vcn with the four detectors as its load, and a common-mode step
.include benches/reference.spice
.include benches/pll_steer.spice
.param vd=0

vdd vdd 0 {vdd}

* bias, clock replica leg to ground
xiref iref 0 bench_iref
xbias iref replica preamp clock_receiver xorpd0 xorpd1 xorpd2 xorpd3 charge_pump ring 0 vdd 0 bias
vreplica replica 0 0.6
vpreamp preamp 0 0.6
vclock clock_receiver 0 0.6
vring ring 0 0.6

* detectors held at their lock state, code 4: reference balanced, ring inputs static at cml levels
vrefp refp 0 {vdd - 0.275}
vrefn refn 0 {vdd - 0.275}
vhigh high 0 {vdd - 0.2}
vlow low 0 {vdd - 0.68}
xsteer pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd0_sign pd1_sign pd2_sign pd3_sign vdd 0 pll_steer steer=4
xpd0 refp refn high low pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd0_sign xorpd0 ip in vdd 0 pll_xorpd
xpd1 refp refn low high pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd1_sign xorpd1 ip in vdd 0 pll_xorpd
xpd2 refp refn high low pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd2_sign xorpd2 ip in vdd 0 pll_xorpd
xpd3 refp refn low high pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd3_sign xorpd3 ip in vdd 0 pll_xorpd

* pump and filter
* the filter is open at dc, so the source across it carries exactly the pump's differential error
xpump ip in charge_pump vcp vcn vdd 0 pll_chargepump
xfilter vcp vcn hold vdd 0 pll_loopfilter
vhold hold 0 0
vdiff vcp vcn dc {vd}

* common-mode step, 5 ua into each output at 20 ns
istepp 0 vcp pulse(0 5u 20n 0.2n 0.2n 1 2)
istepn 0 vcn pulse(0 5u 20n 0.2n 0.2n 1 2)

.control
set num_threads=1
let steps = 9
let errors = vector(steps)
let commons = vector(steps)
let highs = vector(steps)
let lows = vector(steps)
let units = vector(steps)
let cascodes = vector(steps)
let sources = vector(steps)
let cancels = vector(steps)
let index = 0
let source_ua = 0
foreach value -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2
  alterparam vd = $value
  reset
  op
  let errors[index] = abs(i(vdiff))
  let commons[index] = (v(vcp) + v(vcn)) / 2
  if v(vcn) > v(vcp)
    let highs[index] = v(vcn)
    let lows[index] = v(vcp)
  else
    let highs[index] = v(vcp)
    let lows[index] = v(vcn)
  end
  let margin = vector(4)
  let margin[0] = v(xpd0.us0) - @n.xpd0.xmus0.nsg13_lv_nmos[vdss]
  let margin[1] = v(xpd0.ud0) - @n.xpd0.xmud0.nsg13_lv_nmos[vdss]
  let margin[2] = v(xpd1.us0) - @n.xpd1.xmus0.nsg13_lv_nmos[vdss]
  let margin[3] = v(xpd1.ud0) - @n.xpd1.xmud0.nsg13_lv_nmos[vdss]
  let units[index] = vecmin(margin)
  let margin[0] = v(vcp) - v(ip) - @n.xpump.xmncasp.nsg13_lv_nmos[vdss]
  let margin[1] = v(vcn) - v(in) - @n.xpump.xmncasn.nsg13_lv_nmos[vdss]
  let margin[2] = margin[0]
  let margin[3] = margin[1]
  let cascodes[index] = vecmin(margin)
  let margin[0] = v(vdd) - v(vcp) - @n.xpump.xmsrcp.nsg13_lv_pmos[vdss]
  let margin[1] = v(vdd) - v(vcn) - @n.xpump.xmsrcn.nsg13_lv_pmos[vdss]
  let margin[2] = margin[0]
  let margin[3] = margin[1]
  let sources[index] = vecmin(margin)
  let margin[0] = v(vdd) - v(vcp) - @n.xpump.xmcancelp.nsg13_lv_pmos[vdss]
  let margin[1] = v(vdd) - v(vcn) - @n.xpump.xmcanceln.nsg13_lv_pmos[vdss]
  let margin[2] = margin[0]
  let margin[3] = margin[1]
  let cancels[index] = vecmin(margin)
  if index = 4
    let source_ua = @n.xpump.xmsrcp.nsg13_lv_pmos[ids] * 1e6
  end
  let index = index + 1
end

let error_ua = vecmax(errors) * 1e6
let common_low_v = vecmin(commons)
let common_high_v = vecmax(commons)
let output_low_v = vecmin(lows)
let output_high_v = vecmax(highs)
let unit_margin_v = vecmin(units)
let ncascode_margin_v = vecmin(cascodes)
let source_margin_v = vecmin(sources)
let cancel_margin_v = vecmin(cancels)
echo "pump_error_ua = $&error_ua"
echo "pump_common_low_v = $&common_low_v"
echo "pump_common_high_v = $&common_high_v"
echo "pump_output_low_v = $&output_low_v"
echo "pump_output_high_v = $&output_high_v"
echo "pump_unit_margin_v = $&unit_margin_v"
echo "pump_ncascode_margin_v = $&ncascode_margin_v"
echo "pump_source_margin_v = $&source_margin_v"
echo "pump_cancel_margin_v = $&cancel_margin_v"
echo "pump_source_ua = $&source_ua"

* common-mode step: largest ratio of a common-mode peak to the last one of its sign
alterparam vd = 0
reset
tran 100p 400n 0 100p
linearize v(vcp) v(vcn)
let common = (v(vcp) + v(vcn)) / 2
let count = length(common)
let final = mean(common[count - 500, count - 1])
let deviation = common - final
let floor = 0.02 * vecmax(abs(deviation))
let decay = 0
let positive = 0
let negative = 0
let point = 205
while point < count - 1
  let here = deviation[point]
  if (here - deviation[point - 1]) * (deviation[point + 1] - here) < 0
    if here > floor
      if positive > 0
        let ratio = here / positive
        if ratio > decay
          let decay = ratio
        end
      end
      let positive = here
    end
    if here < 0 - floor
      if negative < 0
        let ratio = here / negative
        if ratio > decay
          let decay = ratio
        end
      end
      let negative = here
    end
  end
  let point = point + 1
end
let step_mv = (final - common[190]) * 1e3
echo "pump_cm_step_mv = $&step_mv"
echo "pump_cm_decay = $&decay"
.endc
.end
