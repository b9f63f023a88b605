# Flow bench started at four corners at once

In the clean-clone CI run of 2026-12-22 on commit 754775d the flow bench, which has `no_corners`, was started at tt, ss_hot, ss_cold and ff_cold within one second. The tt run routed and timed the logic and met setup_slack, hold_slack and route_violations. The other three stopped at once with "another flow run holds build/flow" and printed no figure, so the stretch row logic_area was printed as not measured, although the tt run printed core_area_um2 = 524289.0.

Cause: every flow row of the locked limits names the tt corner except the stretch row logic_area, which names none. A row without corners is judged at every corner, so `signoff` asks the flow bench for its figure at all four. A second run of the flow in the same work folder would clear the first one's results, and the flow script's run lock refuses it.

Fix: none in the project, because the limits are locked. The run lock keeps the three extra starts from costing anything or touching the tt run, and the row stands in signoff/pending until the locked row names tt as the other flow rows do. A stretch row gates nothing, so the verdict is not changed by it.
