# Post tap late at the predriver inputs

The serializer bench, which loads the main and post tx_mux21 with one tx_predriver at m=32, gave skew_ps = 30.0 at tt and 46.2 at ss_hot between the main and post outputs (`signoff sim build/dev/serializer.toml serializer`). The post pin of each predriver was a pass gate, so it carried its own diffusion and, through the gate, the 3 um of tri-state inverter gates behind it, about 7.5 fF against 3 fF on main (242 fF against 95 fF for 32 segments). The post mux output therefore rose and fell later than main, and in a development deck of 16 main and 16 post segments the post pads switched up to 57 ps after the main pads at ss_hot. Main and post now enter equal inverters, the pass gate that balances the extra inversion of post was moved behind the main inverter, and post takes its second inversion in a half-width inverter. The serializer bench now gives skew_ps = 10.5 at tt, 19.2 at ss_hot, 10.4 at ss_cold and 13.6 at ff_cold (34.7 and 28.9 before), and the post pads switch within 9.5 ps of the main pads at every corner (benches/driver_skew.spice).
