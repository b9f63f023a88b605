# Charge-pump common-mode loop pinned one output

The first pump sensed the common mode by summing the square-law currents of a single pair driven by vcp and vcn, so a differential voltage moved the sensed common mode. With vcp - vcn at 0.3 V one output stayed near 0.6 V while the other went into triode, and the pump added about 1.65 uA of differential error per 0.1 V. The outputs were not cascoded, and the error current came from their output conductance as well. A resistor averager would have leaked (vcp - vcn)/2R across the filter. The common mode is now sensed by one resistor-degenerated NMOS per output with no DC path between vcp and vcn, and both the NMOS and PMOS output paths are cascoded with 2 um sinks and cascode gates set by a diode plus an ibias-scaled rppd drop. The DC sweep (pump_dc) keeps the error under 0.17 uA and every output device 0.1 V above VDSAT at ss_cold over vcp - vcn of plus and minus 0.2 V.
