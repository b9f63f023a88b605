bias output currents at 0.2 v and 0.7 v
.include benches/reference.spice

vdd vdd 0 {vdd}
xref ibsrc 0 bench_iref
vref ibsrc ib dc 0
xbias ib o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vdd 0 bias

* every output held at the compliance voltage
vo1 o1 0 dc 0.2
vo2 o2 0 dc 0.2
vo3 o3 0 dc 0.2
vo4 o4 0 dc 0.2
vo5 o5 0 dc 0.2
vo6 o6 0 dc 0.2
vo7 o7 0 dc 0.2
vo8 o8 0 dc 0.2
vo9 o9 0 dc 0.2
vo10 o10 0 dc 0.2

.control
set num_threads=1
op
let iref = i(vref)
let lo = vector(10)
let lo[0] = i(vo1)
let lo[1] = i(vo2)
let lo[2] = i(vo3)
let lo[3] = i(vo4)
let lo[4] = i(vo5)
let lo[5] = i(vo6)
let lo[6] = i(vo7)
let lo[7] = i(vo8)
let lo[8] = i(vo9)
let lo[9] = i(vo10)
alter vo1 dc = 0.7
alter vo2 dc = 0.7
alter vo3 dc = 0.7
alter vo4 dc = 0.7
alter vo5 dc = 0.7
alter vo6 dc = 0.7
alter vo7 dc = 0.7
alter vo8 dc = 0.7
alter vo9 dc = 0.7
alter vo10 dc = 0.7
op
let hi = vector(10)
let hi[0] = i(vo1)
let hi[1] = i(vo2)
let hi[2] = i(vo3)
let hi[3] = i(vo4)
let hi[4] = i(vo5)
let hi[5] = i(vo6)
let hi[6] = i(vo7)
let hi[7] = i(vo8)
let hi[8] = i(vo9)
let hi[9] = i(vo10)
let iref_ua = op1.iref * 1e6
let low_min_ua = vecmin(op1.lo) * 1e6
let low_max_ua = vecmax(op1.lo) * 1e6
let high_min_ua = vecmin(hi) * 1e6
let high_max_ua = vecmax(hi) * 1e6
let top = vecmax(hi)
if vecmax(op1.lo) > top
  let top = vecmax(op1.lo)
end
let bottom = vecmin(hi)
if vecmin(op1.lo) < bottom
  let bottom = vecmin(op1.lo)
end
let spread_pct = (top - bottom) / op1.iref * 100
echo "bias_reference_ua = $&iref_ua"
echo "bias_out_at_0v2_min_ua = $&low_min_ua"
echo "bias_out_at_0v2_max_ua = $&low_max_ua"
echo "bias_out_at_0v7_min_ua = $&high_min_ua"
echo "bias_out_at_0v7_max_ua = $&high_max_ua"
let error_pct = (top - op1.iref) / op1.iref * 100
if (op1.iref - bottom) / op1.iref * 100 > error_pct
  let error_pct = (op1.iref - bottom) / op1.iref * 100
end
echo "bias_spread_pct = $&spread_pct"
echo "bias_error_pct = $&error_pct"
.endc
.end
