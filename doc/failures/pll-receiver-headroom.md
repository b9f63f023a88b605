# Clock receiver second stage out of headroom

The first clock receiver had two stages and gave 0.22 V of swing instead of 0.55 V at tt, with the second-stage tail at 75 mV (rxop development run). The second-stage gates were biased only 0.15 V above the mirror's gate-source voltage, while the minimum-length pair needed 0.49 V, so the tail source was in triode and the stage had a gain of 2. The bias lift was raised to 0.3 V (3 kohm of rppd in the ibias leg), the pair was widened to 16 um and a third stage was added, so the tail sits at 0.19 V or more at ss_cold and the output limits.
