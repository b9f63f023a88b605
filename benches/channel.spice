channel insertion loss
.include circuits/channel.spice

* data pair driven differentially through 50 ohm
vdp source_p 0 dc 0 ac 1
vdn source_n 0 dc 0 ac 1 180
rdp source_p data_near_p 50
rdn source_n data_near_n 50

xchannel data_near_p data_near_n data_far_p data_far_n
+ clock_near_p clock_near_n clock_far_p clock_far_n
+ left_near_p left_near_n left_far_p left_far_n
+ right_near_p right_near_n right_far_p right_far_n 0 channel

* far-end loads and quiet lines
rfar_dp data_far_p 0 50
rfar_dn data_far_n 0 50
rnear_cp clock_near_p 0 50
rnear_cn clock_near_n 0 50
rfar_cp clock_far_p 0 50
rfar_cn clock_far_n 0 50
rnear_lp left_near_p 0 50
rnear_ln left_near_n 0 50
rfar_lp left_far_p 0 50
rfar_ln left_far_n 0 50
rnear_rp right_near_p 0 50
rnear_rn right_near_n 0 50
rfar_rp right_far_p 0 50
rfar_rn right_far_n 0 50

.control
set num_threads=1
ac lin 1 400e6 400e6
let gain = mag(v(data_far_p) - v(data_far_n))
let loss = -20*log10(gain)
echo "loss_db = $&loss"
.endc
.end
