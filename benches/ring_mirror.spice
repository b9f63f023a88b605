ring tuning mirror ac response
.include benches/reference.spice
.param vdmv=0
vdd vdd 0 {vdd}
xref ibias 0 bench_iref

* control inputs at the pump's common mode
vcp vcp 0 dc {0.56*vdd+vdmv/2000} ac 0.5
vcn vcn 0 dc {0.56*vdd-vdmv/2000} ac 0.5 180
xdut vcp vcn 0 0 0 0 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 pll_ring

* one finger of each stage-0 tail, its drain following the tail's drain
* The copies add one tail finger (about 2 % of the gate area) to each mirror node, so they read
* the pole about 2 % low.
efast dfast 0 xdut.tailf0 0 1
vfast dfast cfast dc 0
xcopyf cfast xdut.fast 0 0 sg13_lv_nmos w=5u l=0.5u m=1
eslow dslow 0 xdut.tails0 0 1
vslow dslow cslow dc 0
xcopys cslow xdut.slow 0 0 sg13_lv_nmos w=5u l=0.5u m=1

.control
set num_threads=1
let worst = 1e12
* figure names cannot hold a minus sign
set labels = ( n100 0 p100 )
set offsets = ( -100 0 100 )
foreach index 1 2 3
  set millivolts = $labels[$index]
  alterparam vdmv=$offsets[$index]
  reset
  op
  let fast_ua = i(vfast) * 12e6
  let slow_ua = i(vslow) * 52e6
  echo "mirror_fast_ua_$millivolts = $&fast_ua"
  echo "mirror_slow_ua_$millivolts = $&slow_ua"

  ac dec 40 1e5 1e10
  let hfast = abs(i(vfast)) * 12e6
  let hslow = abs(i(vslow)) * 52e6
  meas ac gfast find hfast at=1e5
  meas ac gslow find hslow at=1e5
  let g3fast = gfast / sqrt(2)
  let g3slow = gslow / sqrt(2)
  meas ac polefast when hfast=g3fast fall=1
  meas ac poleslow when hslow=g3slow fall=1
  let fast_mhz = polefast / 1e6
  let slow_mhz = poleslow / 1e6
  let points = length(frequency)
  echo "mirror_gain_fast_ua_per_v_$millivolts = $&gfast"
  echo "mirror_gain_slow_ua_per_v_$millivolts = $&gslow"
  echo "mirror_pole_fast_mhz_$millivolts = $&fast_mhz"
  echo "mirror_pole_slow_mhz_$millivolts = $&slow_mhz"
  echo "mirror_points_$millivolts = $&points"
  if fast_mhz < worst
    let worst = fast_mhz
  end
  if slow_mhz < worst
    let worst = slow_mhz
  end
end
echo "mirror_pole_mhz = $&worst"
.endc
.end
