# Ring layout: lighter phases on the outer tracks

The first clean extraction (`signoff extract signoff/ring.toml pll_ring`, 2026-12-21) gave 70.1 fF of wiring on ph0 and 71.3 fF on ph7, against 87.5 to 88.0 fF on the other six phases.

## Cause

The eight phase tracks ran side by side on Metal3 at a 0.6 um pitch. Each inner track coupled to two other phases, and the two outer tracks to one, so the outer phases carried about 17 fF less.

## Fix

The tracks are now 1.2 um apart with a vss shield between every pair and outside the outermost ones, so that every phase sees the same neighbours. The extracted wiring is 87.6 to 90.0 fF a phase. The wider bus moved the pairs more than 20 um from the nearest substrate tie (LU.b), and a tie strip now runs between the tail rows and the pairs.
