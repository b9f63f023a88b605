# Lane bit count short at ss_cold

In the CI run of 2026-12-21 on commit 74a5843 the lane at ss_cold compared 252 bits, and prbs_bits asks for 254. Every other row of the lane was met there.

Cause: the lane's own lock phase settled about 34 ns into the run at ss_cold, later than the 25 ns allowance before the two words of alignment, so the compare started one word late and 63 words were left.

Fix: the allowance is 35 ns. In the CI run on commit 59d9f49 the lane compared 260 bits at ss_cold (lock settled at 34.4 ns, compare from 44.4 ns) and 276 bits at the other corners, for 10 ns more of lane transient.
