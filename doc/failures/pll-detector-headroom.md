# Detector stack did not fit under the pump input

Weighting a constant-tail detector with a splitter above the quad needs the tail, reference pair, quad and splitter stacked under the pump input at about vdd - 0.25 V, which takes about 0.90 V at ss_cold with 0.1 V over VDSAT on each device, against 0.82 to 0.87 V available. The detector now folds its own outputs, so only the tail, reference pair and quad stay under the fold at about vdd - 0.3 V, and the weighting is done near ground in the fold mirrors. The minimum-length quad also set its source node da too low (0.355 V at ss_cold), because its threshold rises at l=0.13u, so the quad moved to l=0.2u, which put da at 0.43 V.
