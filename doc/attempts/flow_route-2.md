# flow_route, attempt 2

Change: global route takes its layer capacities from a script in flow/ in place of the platform's, which leaves 95% of the tracks of every layer from Metal2 to Metal5 to global route. Global route now gets 20% of the Metal2 tracks, 40% of Metal3 and 80% of Metal4 and Metal5. With the platform's script, global route put 89,846 of 180,360 track units of demand on Metal2 and 2950 and 3591 on Metal4 and Metal5, so detailed route drew 589 mm of its 1175 mm of wire on Metal2, the layer that also carries every pin escape. Global route had no overflow with either setting. Placement, clock tree and the repair settings are as in attempt 1.

Figure: Metal2 demand in global route fell to 32,131 units, with 58,498 on Metal4 and 29,308 on Metal5 and no overflow. The first detailed-route iteration ended with 9038 violations against 22,147 with the platform's script (Metal2 shorts 402 against 6764, Metal2 spacing 5432 against 10,850), and took 7.5 min against about 15 min. The second and third iterations ended with 1810 and 1506 violations (1293 Metal2 spacing, 133 Metal2 shorts). The bench stopped at its 3000 s time-out in the fourth iteration, so no routed slack, violation count or core area was printed. The stage logs account for about 9900 CPU s up to the end of the third iteration: 460 s from synthesis to clock tree, 2170 s in global route (1950 s of it pin access), and 1960 s of pin access and 5240 s for three iterations in detailed route. Pin access runs once in global route and again in detailed route, and together they take 40% of the run.

Run: `python3 benches/flow.py` from a clean build/flow, 2026-12-21, 21:01 to 21:51 (50 min wall, time-out), NUM_CORES=4, on the project's 8-core machine shared with other jobs. The first-iteration figures with the platform's script come from a run of the same stages to global route (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/x0 NUM_CORES=4 grt`) followed by one detailed-route iteration, the same day.
