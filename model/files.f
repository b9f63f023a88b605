model/model_params.sv
model/channel.sv
model/clk_driver.sv
model/clk_receiver.sv
model/cml2cmos.sv
model/lane_model.sv
model/pad_esd.sv
model/pll.sv
model/pll_chargepump.sv
model/pll_loopfilter.sv
model/pll_ring.sv
model/pll_steering.sv
model/pll_xorpd.sv
model/ring_div16.sv
model/rx_demux24.sv
model/rx_div2.sv
model/rx_eye.sv
model/rx_preamp.sv
model/rx_slicer.sv
model/tx_clock_source.sv
model/tx_driver.sv
model/tx_serializer.sv
