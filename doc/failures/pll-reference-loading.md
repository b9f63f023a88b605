# Detector bias resistors loaded the clock receiver

The clock receiver gave 0.42 V of swing at tt with the four detectors attached, against 0.63 V alone (rxop development run, 220 mVppd at the pins). Each detector rebiases its reference through a coupling capacitor and a bias resistor, and at 400 MHz the 150 fF capacitor is only 2.7 kohm, so the four 30 kohm bias resistors of each side appeared as 7.5 kohm across the 2.75 kohm loads. The bias resistors were raised to about 100 kohm (rppd 0.5u by 200u), which gave 0.55 V at tt and 0.51 to 0.57 V over the four corners with the duty cycle within 0.1% of 50%.
