# Lane bits short after a settling run cut to 40 ns continuations

The lane bench at ss_hot (`signoff sim signoff/hawserclock.toml lane --corner ss_hot`, 2026-12-21, schematic) compared 248 bits against the 254 of the prbs_bits row. Its clock settling had been continued in runs of 40 ns, up to three, in place of 60 ns, up to two, and the allowance before the first compared word had been cut from 40 ns to 15 ns.

Cause: the settling rule only asks that the lock phase stay within 3 ps over the last eight periods. The 40 ns continuations met it after 174.6 ns, while the loop was still ringing, and the lane's own lock phase then took 27.1 ns to settle within 5 ps, against 4.6 ns after the 240 ns of the CI run. Comparing began at 37.1 ns, so fewer than 64 words fitted in the 350 ns run.

Fix: the continuations are 60 ns again, up to two, and the allowance is 25 ns, 10 ns more than the CI run needed.
