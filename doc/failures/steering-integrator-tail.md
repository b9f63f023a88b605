# Steering segments shorter than the integrator tail

With the settle rule on the zero resistor's voltage, two development runs of the steering bench at tt (`signoff sim signoff/hawserclock.toml steering --corner tt`, 2026-12-22, schematic netlists with the extracted ring) stopped short of a reading. In the first, code 1 still had -0.131 mV across the zero resistor at the end of its 340 ns segment, although its phase had stayed within 2 ps of its final value from 65 ns after the step. In the second, with 620 ns for code 1, the first code of pair 22-23 still had +0.104 mV after 80 ns, and both codes of pair 6-7 missed the 0.5 ps rule on their two last 10 ns means by 0.04 to 0.11 ps.

Cause: a one-code step leaves the integrating capacitor a tail of about 0.2 mV (about 1.2 ps of phase), which falls with about 480 ns, so the second code needs some 460 ns to come under 0.1 mV. A first code placed 5 ps from its lock leaves a tail of about 0.1 mV in the same way, because the loop moves charge into the capacitor while it pulls the phase in. The two means each held four clock edges, whose pad crossings linear interpolation between 20 ps time steps moved by about 0.25 ps rms.

Fix: code 1 has 620 ns, and the second code of the other pairs takes 1.15 times code 1's integrator settle time plus 20 ns. The first code of every pair is released once for 70 ns, and its pair starts from that run's phase with the capacitor at the mean of vcp - vcn. The reference edges are the fit of a fixed 2500 ps period to the pad crossings. A corner now simulates about 5.8 us, against about 2 us before the rule.
