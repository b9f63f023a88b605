pad_esd capacitance
vdd vdd 0 {vdd}
vpad pad 0 dc 0.1 ac 1
xpad pad vdd 0 pad_esd

* pad held at the 100 mV receive common mode
.control
set num_threads=1
ac lin 1 400e6 400e6
let pad_ff = -imag(i(vpad))/(2*pi*400e6)*1e15
echo "pad_esd_ff = $&pad_ff"
.endc
.end
