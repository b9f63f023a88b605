# Ring edge lost at the counting window boundary

The first frequency counter cleared its edge count on the last cycle of each window and did not count an edge that arrived in that cycle. At exactly 400 MHz ring_div16 has an edge every 4 core cycles and a 256-cycle window keeps the same phase, so on one phase every window read 63 and the four-window sum read 252, outside the lock rule of 256 plus or minus 1. The frequency unit bench failed its second lock at 400 MHz, whose phase put the edge on the boundary. The window now includes the edge of its last cycle.
