# Steer code from a wrapped mean

The lane bench chose its steer code from the mean of the last eight slicer clock edges taken modulo one UI. When those edges straddle the UI boundary (some at 1 ps, some at 1249 ps) the plain mean lands near 625 ps, half a UI from the true sampling phase, and the code comes out 16 steps off. The sampling error printed after the code run used a mean of absolute edge times, which gives the right answer only because eight edges two UI apart happen to centre on a whole UI.

Both now use a circular mean of the edge times on a one-UI circle, which returns 1 ps for the straddling case. The unit tests place edges on both sides of zero and at 0, 300 and 1249 ps.
