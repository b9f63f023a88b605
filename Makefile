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

lane: setup layout
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

lane-corners: setup layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) lane --corner $$corner || exit 1; done

driver: setup layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) driver --corner $$corner || exit 1; done

channel: setup
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

offset: setup layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 20 || exit 1; done

steering: setup layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) steering --corner $$corner || exit 1; done

# outside CI: five mismatch seeds at tt, and all 64 codes from one closed-loop sweep
.PHONY: steering-mismatch steering-sweep
STEERING_RUN ?= build/steering
# signoff runs the nominal corner and every sample side by side, six steering runs of two pairs each unless held
# to two runs of one pair
steering-mismatch: setup layout
	STEERING_WORKERS=1 $(SIGNOFF) sim $(CONFIG) steering --corner tt --samples 5 -j 2 --out $(STEERING_RUN)/mismatch

steering-sweep: setup layout
	$(SIGNOFF) sim $(CONFIG) steering_sweep --corner tt --out $(STEERING_RUN)/sweep
	$(PYTHON) scripts/plot_steering.py $(STEERING_RUN)/sweep/spec/steering_sweep/tt doc/plots/steering_dnl.png

pll-detector: setup layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) pll_detector --corner $$corner || exit 1; done

model: setup layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

model-corners: setup layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) model --corner $$corner || exit 1; done

logic: setup
	$(SIGNOFF) sim $(CONFIG) logic

.PHONY: logic-area
logic-area:
	$(PYTHON) scripts/logic_area.py $(if $(COMMIT),--commit $(COMMIT))

.PHONY: flow
# not in the sign-off configuration until its run ends inside the bench's time-out
flow: setup
	$(PYTHON) benches/flow.py

rtl: setup
	$(PYTHON) -m pytest -q tests/test_rtl.py tests/test_training.py tests/test_model.py

training:
	$(MAKE) -C training all BUILD=$(CURDIR)/build/training

.PHONY: clock-replica
clock-replica: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) clock_replica_ac --corner $$corner || exit 1; done

.PHONY: ring-mirror
ring-mirror: setup layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ring_mirror --corner $$corner || exit 1; done

.PHONY: pll-supply
pll-supply: setup layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) pll_supply --corner $$corner || exit 1; done

.PHONY: loop-gain
loop-gain: setup layout
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) loop_gain --corner $$corner || exit 1; done

# ring band nearest 400 MHz at each corner, for the start-up and lock benches
BAND_tt := 8
BAND_ss_hot := 4
BAND_ss_cold := 5
BAND_ff_cold := 13

blocks: setup layout
	for bench in $(BLOCK_BENCHES); do \
	  case $$bench in ring_start) at="--at bsel=$(BAND_$(CORNER))" ;; pll_lock) at="--at band=$(BAND_$(CORNER))" ;; *) at="" ;; esac; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) $$at || exit 1; \
	done

block-corners: setup layout
	for corner in $(CORNERS); do $(MAKE) blocks CORNER=$$corner || exit 1; done

# crossings of supply, temperature and passives outside CI (benches/crossings.toml), each block's shortest
# bench once; ring_start and ring_phase at the band nearest 400 MHz with the loop at the pump's common mode
CROSSING ?= x2
CROSSING_CONFIG := benches/crossings.toml
CROSSING_BENCHES := term50 pad_esd bias_dc serializer driver driver_skew clock_replica_ac preamp_ac slicer_decision \
	pump_dc detector_op ring_band ring_free ring_start ring_phase
CROSSING_RUN ?= build/crossings
BAND_x1 := 6
BAND_x2 := 13
BAND_x3 := 14
BAND_x4 := 6
BAND_x5 := 11
BAND_x6 := 7
BAND_x7 := 12
BAND_x8 := 6

.PHONY: crossing crossing-offset crossing-lane

crossing: setup layout
	for bench in $(CROSSING_BENCHES); do \
	  case $$bench in ring_start|ring_phase) at="--at bsel=$(BAND_$(CROSSING))" ;; *) at="" ;; esac; \
	  $(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $(CROSSING) $$at --out $(CROSSING_RUN)/$(CROSSING)/$$bench || exit 1; \
	done

crossing-offset: setup
	$(SIGNOFF) sim $(CROSSING_CONFIG) offset --corner $(CROSSING) --samples 20 --out $(CROSSING_RUN)/$(CROSSING)/offset

crossing-lane: setup layout
	$(SIGNOFF) sim $(CROSSING_CONFIG) lane --corner $(CROSSING) --out $(CROSSING_RUN)/$(CROSSING)/lane

plots: setup
	$(PYTHON) scripts/plot_channel.py
	rm -rf build/plots/model_tt
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/plots/model_tt
	$(PYTHON) scripts/plot_training.py build/plots/model_tt/spec/model/tt doc/plots/training_tt.png
	$(MAKE) layout
	$$PYTHON_EXE layout/plot.py build/layout/pll_ring.gds doc/plots/ring_layout.png

signoff: setup layout
	$(SIGNOFF) run $(CONFIG)

# link budget on a model run folder, which the model bench fills first when it holds no run of the corner
BUDGET_RUN ?= build/budget/$(CORNER)

.PHONY: budget

budget: setup layout
	test -f $(BUDGET_RUN)/spec/model/$(CORNER)/model.params || \
	  $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out $(BUDGET_RUN)
	$(PYTHON) -m hawserclock.link_budget $(BUDGET_RUN) --corner $(CORNER)

# drawn ring, rebuilt when its script changes
RING_GDS := build/layout/pll_ring.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: $(RING_GDS)

$(RING_GDS): layout/pll_ring.tcl layout/extblock.py
	mkdir -p $(@D)
	rm -f $@ $(@D)/pll_ring.magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pll_ring.tcl > $(@D)/magic.log 2>&1 || true
	@test -s $(@D)/pll_ring.magic.gds || { tail -20 $(@D)/magic.log; echo "layout: magic wrote no GDS"; exit 1; }
	klayout -zz -r layout/extblock.py -rd source=$(@D)/pll_ring.magic.gds -rd gds=$@
