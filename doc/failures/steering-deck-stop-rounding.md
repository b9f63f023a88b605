# Steering deck stop rounded below its own check

In the clean-clone CI run of 2026-12-21 on commit 7aa0cbb the steering bench stopped at ff_cold with "pair6_7: transient ended at 232058 ps, not 232058 ps". Codes 0 and 1 had been read (settle 82 and 97 ns), and the second segment of the later pairs came out at 132.058 ns.

Cause: the bench wrote the stop time into the deck with six significant digits (`tran 20p 232058p`), while it checked the end of the trace against the unrounded stop, some tenths of a ps later. Whenever the fraction rounded down the check failed, although ngspice had run the whole deck. Earlier runs had stops whose fractions happened to round up.

Fix: the deck carries the stop to a thousandth of a ps, the precision that the check allows, and a test checks three fractional stops. The bench was not run again at ff_cold in this session.
