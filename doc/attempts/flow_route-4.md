# flow_route, attempt 4

Change: the logic is the cut one (reference-state aligners, a 4-entry FIFO and the serial check rule, commit ea56bba merged), and the flow follows the plan's last section. Tracks lie at the technology LEF's pitches (flow/tracks.tcl through MAKE_TRACKS). The core is sized at 50% of the synthesised area without the ABC buffers (DIE_AREA and CORE_AREA from flow/core_size.tcl) in place of CORE_UTILIZATION. Placement density (0.65), clock-tree settings and the global-route layer script are the platform's, and the project's own layer script is gone. Global placement is timing-driven, which removes the ABC buffers as the flow intends, and repair after global route is no longer skipped. Each corner is extracted on its own with the kit's reference rules, scaled by the spread of the kit's max and min rules. Seed 7 and the limit of 30 detailed-route iterations are as before.

Figure: synthesis gave 16,652 cells (275,949 um2), 2,420 of them ABC buffers, and 257,333 um2 without them, so the core is 515,380 um2. The routed design holds 16,344 cells, fill excluded, and pin access found 82 unique instances. The first detailed-route iteration left 7,365 violations (Metal2 shorts 2,962 and spacing 2,036, and 2,067 rechecks on Metal2 and Metal3), and six more cleared them. An antenna repair of 2 nets then took three iterations back to 0, ten iterations in all. The routed logic met timing at the slow and fast corners with the 5% derate, with a worst setup slack of +0.663 ns and a worst hold slack of +0.052 ns, and 0 route violations.

| Stage | CPU s |
|---|---|
| synthesis and core size | 31 |
| floorplan | 6 |
| placement | 77 |
| clock tree | 12 |
| global route and its repair | 195 |
| detailed route, antenna repair included | 2,643 |
| fill and final report | 16 |
| extraction and timing | 12 |
| whole run (user and system time of the command) | 3,018 |

The run took 50.3 CPU minutes and 14.8 minutes of wall time on 4 cores, 11.8 minutes of it in detailed route, which used 88% of the CPU (146 s pin access, 2,118 s the first seven iterations). The load average was 0.8 at the start and 4.4 in detailed route. The bench printed no figure, because its reader refused the stubborn-tiles iteration (doc/failures/flow-route-iteration-kinds). The figures above were read afterwards from the same logs and reports with the corrected readers of hawserclock/flow.py.

Run: `signoff sim signoff/hawserclock.toml flow --corner tt --out /tmp/hc-flow/run4` at commit a99dfcb, 2026-12-22, 05:08 to 05:23 UTC, NUM_CORES 4 on the project's 8-core machine shared with other jobs.
