# flow_route, attempt 5

Change: none to the design or the flow settings of attempt 4. The reader of detailed-route iterations now takes the stubborn-tiles iteration, and the bench's guard is 3,000 s with 55 minutes in the sign-off configuration.

Figure: the bench printed setup_slack_ns = 0.6626, hold_slack_ns = 0.0516, route_violations = 0 and core_area_um2 = 515380.3, so the rows setup_slack, hold_slack and route_violations are met and logic_area is measured. The routed design holds 16,344 cells from 16,652 synthesised cells, 2,420 of them ABC buffers (257,333 um2 without them), with 82 unique instances and 10 detailed-route iterations. The violations after each iteration were 7,365, 3,212, 2,780, 19, 1, 1 and 0, and then 32, 2 and 0 after the antenna repair, exactly as in attempt 4.

| Stage | CPU s |
|---|---|
| synthesis and core size | 32.5 |
| floorplan | 6.3 |
| placement | 78.7 |
| clock tree | 12.4 |
| global route and its repair | 195.7 |
| detailed route, antenna repair included | 2,619.4 |
| fill and final report | 15.8 |
| extraction and timing | 12.2 |
| bench (cpu_s) | 2,996.1 |

The bench took 49.9 CPU minutes and 14.7 minutes of wall time on 4 cores, 11.7 minutes of it in detailed route. The load average was 1.17 at its start and 2.72 at its end.

The routed design was then checked against Liberty's slew, capacitance and fanout limits with the same extractions (report_check_types in an OpenROAD session of its own). No slew or capacitance limit was broken, but 135 nets exceeded the fanout limit of 8. Of these, 134 were leaf buffers of the clock trees of clk_core and rx_clk200 with 11 to 28 sinks each, because the flow's default clustering does not follow that limit. Attempt 6 builds the trees with clusters of 8.

Run: `signoff sim signoff/hawserclock.toml flow --corner tt --out /tmp/hc-flow/run5` at commit 1a5e66e, 2026-12-22, 05:26 to 05:41 UTC, NUM_CORES 4 on the project's 8-core machine shared with other jobs.
