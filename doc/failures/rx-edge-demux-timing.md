# rx_demux24 edge flops sampling the edge slicer as it switches

The edge demux was a second copy of the data demux on the same clocks. Its d0 flops took the phase 2 slicer output (s2) through the same 400 ps delay cells that had centred the data demux's d0 flops, which put their sampling point on the s2 transition. In the receive path bench at tt with 100 mVppd at the pins the edge flops had 9 ps of setup and 16 ps of hold, against 556 ps and 1813 ps for the data demux, and no bench compared e0 to e3. Without the delay cells the phase 1 clock still leaves only 312.5 ps plus the difference between the slicer and clock delays, about 276 to 293 ps over the corners.

The first rank of the edge demux is now clocked from eclk, the rx200 clock retimed by a kit latch (sg13g2_dlhq_1) that is open while the phase 4 slicer clock is high. Phase 4 lies midway between the edge phases 2 and 6, so every edge flop samples about 625 ps away from its slicer's output transition, less the difference between the slicer and latch delays. eclk follows rclk, so the edge words keep the word boundary of the data words whatever state rx_div2 starts in. The receive path bench now reads e0 to e3 at the same clock edges as q0 to q3, checks every edge sample whose neighbouring bits agree, and prints the setup and hold of the edge flops. At tt (2026-12-21, schematic, 132 bits in each of two runs) it gives 0 edge errors and 489.5 ps of setup and 596.9 ps of hold at the flop clocks. The worst over the four corners are 407.8 ps of setup (ss_cold, 20 mVppd) and 585.7 ps of hold (ss_hot).
