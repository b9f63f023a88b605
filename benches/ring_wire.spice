* ring_wire
* Estimated route from the ring to the slicer clock converters of the eight bits. Every deck that
* holds the ring places this one subcircuit, so the lane and the ring benches carry the same wire.
.subckt ring_wire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss
c0 ph0 vss 100f
c1 ph1 vss 100f
c2 ph2 vss 100f
c3 ph3 vss 100f
c4 ph4 vss 100f
c5 ph5 vss 100f
c6 ph6 vss 100f
c7 ph7 vss 100f
.ends ring_wire
