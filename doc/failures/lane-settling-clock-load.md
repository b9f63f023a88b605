# Settling run without the transmit clock load

The first settling run of the clock path held the clock driver, channel, pads and pll but not the transmit blocks that the bench clock also drives (tx_div2, tx_ser42 and both tx_mux21). A 60 ns lane started from the end of that run at tt (2026-12-21, schematic) saw the bench clock edge 9 ps later than in the settling run, and its loop spent about 60 ns following the shifted forwarded clock, so the lane's own lock phase settled within 5 ps only after 62 ns.

Cause: the transmit blocks load ck and ckb, which slows the bench clock inverters. The clock deck without them ran an earlier clock than the lane.

Fix: the settling deck carries the lane's transmit blocks on ck and ckb with the data held low, and the lane starts from every node of the pll and of the ring-load converters written at the end of the settling run. The lane's lock then settles within 5 ps after 1.9 ns at tt, and the settling allowance of the lane fell from 90 ns to 20 ns.
