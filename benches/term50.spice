term50 resistance
vdd vdd 0 {vdd}
vpad pad 0 dc 0.2 ac 1
xterm pad vdd 0 term50

.control
set num_threads=1
op
let dc_ohm = -0.2/i(vpad)
echo "term50_ohm = $&dc_ohm"
ac lin 1 400e6 400e6
let ac_ohm = mag(-1/i(vpad))
echo "term50_ac_ohm = $&ac_ohm"
.endc
.end
