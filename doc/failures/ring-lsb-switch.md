# Ring band LSB too weak

With the b0 switch at w=1u, the transient band sweep at tt gave a 3.6 % step from band 0 to band 1 and a 19 % step from band 1 to band 2, where the two steps should be in a ratio of about 1 to 2. The on resistance of the w=1u switch (about 1.5 kohm) was close to the reactance of the 74 fF it switched, so the capacitor was only partly connected. The switches were widened to w=4u, 6u, 10u and 20u for b0 to b3, which keeps every switch time constant near 15 ps. In the final ring the steps at tt are monotonic and run from 6.7 % down to 3.7 %.
