driver_skew, main and post tap from the tx_mux21 outputs to the pads
.include benches/reference.spice
.include benches/tx_clock.spice

vdd vdd 0 {vdd}
xref ibias 0 bench_iref
xrep ibias vbp vdd 0 tx_replica
xclk ck ckb vdd 0 bench_tx_clock

* alternating data, main high while ck is high and post the opposite
xmain vdd 0 ck ckb main vdd 0 tx_mux21
xpost 0 vdd ck ckb post vdd 0 tx_mux21
cmain main 0 60f  $ estimated wire, as in tx_driver
cpost post 0 60f

* 16 segments on main and 16 on inverted post, each group into its own pads
xpremain main post 0 gpmain gnmain vdd 0 tx_predriver m=16
xprepost main post vdd gppost gnpost vdd 0 tx_predriver m=16
xsegmain gpmain gnmain vbp pmain nmain vdd 0 tx_segment m=16
xsegpost gppost gnpost vbp ppost npost vdd 0 tx_segment m=16

* 50 ohm at both ends of each pad
xt1 pmain vdd 0 term50
xt2 pmain vdd 0 term50
xt3 nmain vdd 0 term50
xt4 nmain vdd 0 term50
xt5 ppost vdd 0 term50
xt6 ppost vdd 0 term50
xt7 npost vdd 0 term50
xt8 npost vdd 0 term50

.control
set num_threads=1
shell cat /proc/loadavg
tran 2p 12n
let ck_rel = v(ck) / v(vdd)
let main_rel = v(main) / v(vdd)
let post_rel = v(post) / v(vdd)
let pad_main = v(pmain) - v(nmain)
let pad_post = v(ppost) - v(npost)

* third rising and falling ck edges, after the replica has settled
meas tran ck_rise when ck_rel=0.5 rise=3
meas tran ck_fall when ck_rel=0.5 fall=3
meas tran main_rise when main_rel=0.5 rise=1 td=$&ck_rise
meas tran post_fall when post_rel=0.5 fall=1 td=$&ck_rise
meas tran main_fall when main_rel=0.5 fall=1 td=$&ck_fall
meas tran post_rise when post_rel=0.5 rise=1 td=$&ck_fall
meas tran pad_main_rise when pad_main=0 rise=1 td=$&ck_rise
meas tran pad_post_rise when pad_post=0 rise=1 td=$&ck_rise
meas tran pad_main_fall when pad_main=0 fall=1 td=$&ck_fall
meas tran pad_post_fall when pad_post=0 fall=1 td=$&ck_fall

let pin_rise = 1e12 * (post_fall - main_rise)
let pin_fall = 1e12 * (post_rise - main_fall)
let pad_rise = 1e12 * (pad_post_rise - pad_main_rise)
let pad_fall = 1e12 * (pad_post_fall - pad_main_fall)
let delay_rise = 1e12 * (pad_main_rise - ck_rise)
let delay_fall = 1e12 * (pad_main_fall - ck_fall)
echo "pin_skew_rise_ps = $&pin_rise"
echo "pin_skew_fall_ps = $&pin_fall"
echo "pad_skew_rise_ps = $&pad_rise"
echo "pad_skew_fall_ps = $&pad_fall"
echo "ck_to_pad_rise_ps = $&delay_rise"
echo "ck_to_pad_fall_ps = $&delay_fall"
let simulated_ns = 1e9 * time[length(time) - 1]
let time_points = length(time)
echo "simulated_ns = $&simulated_ns"
echo "time_points = $&time_points"
rusage time
.endc
.end
