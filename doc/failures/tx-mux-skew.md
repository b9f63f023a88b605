# tx_mux21 rise and fall mismatch

The first serializer run at tt gave skew_ps = 35.8 between the main and post outputs, with no bit errors. The output fell about 30 ps later than it rose, because x was pulled up through a stack of two 4 um PMOS devices against a 2 um NMOS stack on the way down. Main and post switch in opposite directions whenever both change on the same ck edge (post carries the previous bit), so the whole rise and fall mismatch appears as skew. Both PMOS devices of each clocked inverter were widened to 6 um, after which the main output rises and falls within 10 ps of each other at tt.
