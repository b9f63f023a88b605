# Flow bench stopped at a stubborn-tiles iteration

The first run of the flow bench on the cut logic (`signoff sim signoff/hawserclock.toml flow --corner tt`, 2026-12-22, commit a99dfcb) routed the logic with 0 violations and timed it at both corners, and then printed no figure: "flow: unread iteration line '[INFO DRT-0195] Start 6th stubborn tiles iteration.'".

Cause: the reader of detailed-route iterations accepted only the optimization and guides-tiles iterations that the flow's gcd example had shown. Detailed route runs a stubborn-tiles iteration when a few violations survive the guides-tiles passes, and the reader refused it as an unread line, as it must refuse any line it cannot read.

Fix: the reader takes any kind of iteration whose line has the router's form, and still checks that each run counts up from iteration 0. A test adds a stubborn-tiles iteration to the gcd log. The figures of that run were read again from its reports with the corrected reader (doc/attempts/flow_route-4), and the bench was run again in the sign-off configuration (flow_route-5).
