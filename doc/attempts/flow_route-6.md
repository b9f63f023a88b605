# flow_route, attempt 6

Change: the clock trees are built with clusters of at most 8 sinks and a buffer at least every 100 um (CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100), in place of the flow's defaults, whose leaf buffers drove up to 28 sinks against Liberty's fanout limit of 8 in attempt 5. Everything else is as in attempt 5.

Figure: the trees took 527 clock buffers (358 for clk_core, 120 for rx_clk200, 49 for tx_clk200) against 208 in attempt 5, and the routed design holds 16,737 cells, fill excluded. The bench printed setup_slack_ns = 0.5761, hold_slack_ns = 0.0578, route_violations = 0 and core_area_um2 = 515380.3, so setup_slack, hold_slack and route_violations are met. Pin access found 82 unique instances. The violations after each detailed-route iteration were 7,330, 3,493, 2,722, 60 and 0, and 31 and 0 after an antenna repair of 2 nets, seven iterations in all. One net still exceeds the fanout limit, the root buffer of the tx_clk200 tree with 16 sinks, and no slew or capacitance limit is broken (report_check_types with the same extractions).

| Stage | CPU s |
|---|---|
| synthesis and core size | 32.0 |
| floorplan | 6.4 |
| placement | 78.0 |
| clock tree | 13.2 |
| global route and its repair | 214.3 |
| detailed route, antenna repair included | 2,700.2 |
| fill and final report | 16.4 |
| extraction and timing | 12.5 |
| bench (cpu_s) | 3,096.0 |

The bench took 51.6 CPU minutes and 15.2 minutes of wall time on 4 cores, 12.1 minutes of it in detailed route. The load average was 0.47 at its start and 2.87 at its end. The clusters cost 100 CPU s more than attempt 5 (3%) and 0.087 ns of setup slack, and they are kept.

Run: `signoff sim signoff/hawserclock.toml flow --corner tt --out /tmp/hc-flow/run6` at commit bb64d7e, 2026-12-22, 05:43 to 05:58 UTC, NUM_CORES 4 on the project's 8-core machine shared with other jobs.
