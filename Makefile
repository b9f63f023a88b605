PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hawserclock.toml
CORNER ?= tt
CORNERS := tt ss_hot ss_cold ff_cold
BLOCK_BENCHES := term50 pad_esd serializer preamp_ac slicer_decision bias_dc rx_path ring_band ring_tune ring_start \
	ring_phase pll_lock pump_dc detector_op driver_skew

.PHONY: setup test lane lane-corners driver channel offset steering pll-detector model model-corners logic rtl \
	training blocks block-corners signoff plots

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

lane-corners: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) lane --corner $$corner || exit 1; done

driver: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) driver --corner $$corner || exit 1; done

channel: setup
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

offset: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 20 || exit 1; done

steering: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) steering --corner $$corner || exit 1; done

pll-detector: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) pll_detector --corner $$corner || exit 1; done

model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

model-corners: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) model --corner $$corner || exit 1; done

logic: setup
	$(SIGNOFF) sim $(CONFIG) logic

rtl: setup
	$(PYTHON) -m pytest -q tests/test_rtl.py tests/test_training.py tests/test_model.py

training:
	$(MAKE) -C training all BUILD=$(CURDIR)/build/training

# ring band nearest 400 MHz at each corner, for the start-up bench
BAND_tt := 10
BAND_ss_hot := 5
BAND_ss_cold := 6
BAND_ff_cold := 14

blocks: setup
	for bench in $(BLOCK_BENCHES); do \
	  case $$bench in ring_start) at="--at bsel=$(BAND_$(CORNER))" ;; *) at="" ;; esac; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) $$at || exit 1; \
	done

block-corners: setup
	for corner in $(CORNERS); do $(MAKE) blocks CORNER=$$corner || exit 1; done

plots: setup
	$(PYTHON) scripts/plot_channel.py

signoff: setup
	$(SIGNOFF) run $(CONFIG)
