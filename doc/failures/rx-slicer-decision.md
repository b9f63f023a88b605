# rx_slicer decision time

The first rx_slicer (8 um tail, 4 um input pair, 2 um NOR latch devices) took 400 ps from the clock edge to q at tt with 5 mV at the pins (`signoff sim build/dev/rx.toml slicer_decision --corner tt`), which extrapolated to well above 500 ps at the slow corners. The internal waveforms showed that the StrongARM outputs regenerate slowly near mid-rail and that the NOR set-reset latch added about 270 ps at ss_hot, because its pull-down only wins once the latch output is well above threshold and the losing side flips only after the second NOR. The tail was widened to 32 um, the input pair to 16 um, the cross-coupled pairs doubled and the NOR pull-downs made 4 um. The decision time is now 310 ps at tt and 465 ps at ss_cold, the slowest corner.
