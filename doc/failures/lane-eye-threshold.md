# Eye width at a floating threshold

The eye width counted a sampling phase as open wherever the lowest one exceeded the highest zero, at whatever level the two met. The slicer decides at zero, so where the rising and falling edges cross zero at different times the width was overstated. The lane widths printed before this change (0.976 to 0.979 UI) were taken that way.

The width is now the contiguous span of phases in which every one lies above the threshold and every zero below it, with the threshold at 0 V for the eye width row. The height is unchanged. For a clean NRZ wave with 200 ps linear edges and levels of -0.15 V and 0.25 V, the width at zero is 0.96 UI, against 1.0 UI at the wave's own mid level, and the unit tests hold both figures with the levels in either order.
