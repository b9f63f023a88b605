# Detector stack did not fit under the pump input

Weighting a constant-tail detector with a splitter above the quad needs the tail, reference pair, quad and splitter stacked under the pump input at about vdd - 0.25 V, which takes about 0.90 V at ss_cold with 0.1 V over VDSAT on each device, against 0.82 to 0.87 V available. The detector now folds its own outputs, so only the tail, reference pair and quad stay under the fold at about vdd - 0.3 V, and the weighting is done near ground in the fold mirrors. The minimum-length quad also set its source node da too low (0.355 V at ss_cold), because its threshold rises at l=0.13u, so the quad moved to l=0.2u, which put da at 0.43 V.

The constant tail then kept 0.096 V over VDSAT at ss_cold in the balanced state of detector_op, 4 mV short of the rule, while the balanced reference pair above it had 0.113 V. The reference pair gate bias sets the tail node, so xrshift was lengthened from 18u to 18.5u, which raises that bias by about 12 mV at tt. The tail now keeps 0.106 V and the balanced pair 0.103 V at ss_cold (schematic, detector_op).
