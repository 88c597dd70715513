# ourea-rx build

SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
CHANNELS := build/channel/channel_10db.sp build/channel/channel_13db.sp
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
PACKAGES := build/.packages

.PHONY: all netlists channels test lane review-% pi-code-step crossed-corners clean FORCE
all: netlists channels

# Python packages the benches and tests import
$(PACKAGES): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

netlists: $(NETLISTS) build/cells.spice

# Netlist a leaf cell, then add its wire loads
build/%.spice: cells/%.sch xschem/xschemrc scripts/wireload.py $(wildcard xschem/symbols/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	$(PYTHON) scripts/wireload.py build/xschem/$*.spice $@

# Every leaf cell in one file, for runs outside signoff
build/cells.spice: $(NETLISTS)
	cat $^ > $@

# Every leaf cell again with twice the wire load on each net, from the same xschem netlists
WIRE_NETLISTS := $(CELLS:%=build/wires2/%.spice)
.PHONY: wire-netlists
wire-netlists: $(WIRE_NETLISTS) build/wires2/cells.spice

build/wires2/%.spice: build/%.spice scripts/wireload.py
	@mkdir -p build/wires2
	$(PYTHON) scripts/wireload.py --factor 2 build/xschem/$*.spice $@

build/wires2/cells.spice: $(WIRE_NETLISTS)
	cat $^ > $@

channels: $(CHANNELS) doc/channel_loss.png

build/channel/channel_%db.sp: ourea/channel.py | $(PACKAGES)
	@mkdir -p build/channel
	$(PYTHON) -m ourea.channel --loss-db $* --out $@

doc/channel_loss.png: ourea/channel.py | $(PACKAGES)
	$(PYTHON) -m ourea.channel --plot $@

test: $(PACKAGES) netlists channels
	$(PYTHON) -m pytest -q tests

# Block runs, training and the lane on transistors at one corner (default tt)
lane: $(PACKAGES) netlists channels
	$(PYTHON) -m ourea.bench lane --corner $(CORNER) --cells build/cells.spice --dir build/lane/$(CORNER)

# A design review run at one corner
review-%: netlists
	$(PYTHON) scripts/run_deck.py benches/review/$*.sp --corner $(CORNER) --dir build/review/$*-$(CORNER)

# Every interpolator code stepped through the clock path at one corner, counting clock edges
pi-code-step: netlists
	$(PYTHON) scripts/run_deck.py benches/pi_code_step.sp --corner $(CORNER) --dir build/review/pi_code_step-$(CORNER)

# Each block's shortest bench at the crossed corners of scripts/corner.py, outside CI
CROSSED := ss_cold ff_hot ss_small_rc ff_large_rc
CROSSED_BENCHES := ctle frontend_sweep pi slicer_decision slicer_th reference_levels reference_settle decode_delay \
                   decode_demux ckbuf_edges
CROSSED_DIR ?= build/crossed
CROSSED_RUNS := $(foreach corner,$(CROSSED),$(CROSSED_BENCHES:%=$(CROSSED_DIR)/$(corner)/%.log))

crossed-corners: $(CROSSED_RUNS)
	@failed=0; for run in $(CROSSED_RUNS); do \
	  if [ "$$(cat $${run%.log}.status)" != 0 ]; then echo "FAILED $$run"; failed=$$((failed + 1)); \
	  elif grep -q 'FAIL' $$run; then echo "MISSED $$run"; failed=$$((failed + 1)); else echo "ran    $$run"; fi; \
	done; echo "crossed corners: $$failed of $(words $(CROSSED_RUNS)) runs failed or missed a check"; [ $$failed = 0 ]

# Record a failed run and go on, so that every corner runs. The summary above fails instead.
$(CROSSED_DIR)/%.log: FORCE $(NETLISTS)
	@mkdir -p $(dir $@)
	@echo "crossed corners: $(notdir $*) at $(patsubst %/,%,$(dir $*))"
	@$(PYTHON) scripts/run_deck.py benches/$(notdir $*).sp --corner $(patsubst %/,%,$(dir $*)) --dir $(CROSSED_DIR)/$* \
	  > $@ 2>&1; echo $$? > $(@:.log=.status)

FORCE:

clean:
	rm -rf build

# The front end's inner eye at all 64 interpolator codes, at one corner, with a codes file (CODES=...)
JOBS ?= 5
.PHONY: eye-scan
eye-scan: $(PACKAGES) netlists channels
	$(if $(CODES),,$(error eye-scan needs CODES=FILE, a codes file as the training writes it))
	$(PYTHON) -m ourea.eye --corner $(CORNER) --cells build/cells.spice --codes $(CODES) --pi-codes all \
		--jobs $(JOBS) --dir build/eye/scan-$(CORNER)

# Lane at ss with threshold mismatch at one fixed seed, trained on the plant with that seed's offsets
# Seed 3 puts +33 mV on the front end at VGA code 8. Seed 7 leaves only +0.2 mV there, which would not exercise
# the VGA offset loop.
MISMATCH_SEED ?= 3
MISMATCH_JOBS ?= 1
.PHONY: lane-mismatch
lane-mismatch: $(PACKAGES) netlists channels
	$(PYTHON) -m ourea.mismatch lane --corner ss --seed $(MISMATCH_SEED) --jobs $(MISMATCH_JOBS) --cells build/cells.spice \
		--dir build/lane_mismatch/ss

RTL := rtl/rx_deser.sv rtl/rx_regs.sv rtl/rx_train.sv rtl/rx_ofscal.sv rtl/rx_lms.sv rtl/rx_cdr.sv rtl/rx_prbs.sv \
       rtl/rx_logic.sv

# Synthesise the RTL and fail on a latch, an initial value or a delay
RTL_CHECK := read_slang $(RTL) --top rx_logic; hierarchy -check -top rx_logic; proc; check -assert; \
             select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr; select -assert-none a:init; \
             synth -top rx_logic; check -assert; select -assert-none t:$$_DLATCH_* t:$$_DLATCHSR_*
.PHONY: rtl-check
rtl-check: $(RTL)
	@mkdir -p build/logic
	yosys -q -l build/logic/rtl_check.log -p '$(RTL_CHECK)'

# The logic through the stock OpenROAD flow for ASAP7 in build/flow, then its timing at both corners
.PHONY: flow flow-layout
flow: $(RTL)
	$(PYTHON) flow/run.py

# Picture of the routed logic from the last make flow (the klayout module is in $PYTHON_EXE)
flow-layout:
	$(or $(PYTHON_EXE),$(PYTHON)) flow/layout_png.py build/flow/results/asap7/rx_logic/base/6_final.gds doc/flow_layout.png

# Record a training run on the plant of the recorded tt model bench (make model-record CORNER=tt), then draw its trace
.PHONY: training-trace
training-trace: $(RTL) ourea/train.py ourea/plant.py tests/cases/model_tt.json | $(PACKAGES)
	@mkdir -p build/logic/trace
	$(PYTHON) -m ourea.train --parameters tests/cases/model_tt.json --out build/logic/trace/codes.toml \
	  --dir build/logic/trace --trace doc/training_trace.csv
	$(MAKE) doc/training_trace.png

doc/training_trace.png: doc/training_trace.csv scripts/training_trace.py | $(PACKAGES)
	$(PYTHON) scripts/training_trace.py doc/training_trace.csv $@

# Model plots from the recorded model bench at ss
.PHONY: model-plots model-record
MODEL_SS := tests/cases/model_ss.json tests/cases/model_ss_13db.json tests/cases/model_ss_codes.toml

model-plots: doc/model_bathtub_ss.png doc/model_eye_ss.png

doc/model_bathtub_ss.png: $(MODEL_SS) ourea/model.py | $(PACKAGES)
	$(PYTHON) -m ourea.model --params tests/cases/model_ss.json --params-13db tests/cases/model_ss_13db.json \
		--codes tests/cases/model_ss_codes.toml --bathtub $@

doc/model_eye_ss.png: $(MODEL_SS) ourea/model.py | $(PACKAGES)
	$(PYTHON) -m ourea.model --params tests/cases/model_ss.json --codes tests/cases/model_ss_codes.toml --eye $@

# The 13 dB channel's SER scanned over phase, d and h1 at one corner: first on the recorded parameters, then with
# the 13 dB pulse run again at each CTLE code of SCAN_CTLE (two ngspice runs at a time)
SCAN_CTLE ?= 2 3 4 5 6 7
SCAN_DIR = build/ser_13db/$(CORNER)
SCAN := $(PYTHON) scripts/ser_13db_scan.py
.PHONY: ser-13db-scan
ser-13db-scan: $(PACKAGES) netlists channels
	$(SCAN) scan --params tests/cases/model_$(CORNER)_13db.json --codes tests/cases/model_$(CORNER)_codes.toml \
		--out $(SCAN_DIR)/scan_recorded.json
	$(SCAN) pulses --corner $(CORNER) --params tests/cases/model_$(CORNER)_13db.json --ctle $(SCAN_CTLE) --dir $(SCAN_DIR)
	for code in $(SCAN_CTLE); do \
	  $(SCAN) scan --params $(SCAN_DIR)/parameters_13db_ctle$$code.json --codes tests/cases/model_$(CORNER)_codes.toml \
	    --out $(SCAN_DIR)/scan_ctle$$code.json || exit 1; \
	done

# Record one corner's model bench: block runs, the 13 dB pulse and the trained codes (CORNER=ss for the plots)
model-record: $(PACKAGES) netlists channels
	$(PYTHON) -m ourea.bench model --corner $(CORNER) --cells build/cells.spice --dir build/model/record-$(CORNER)
	cp build/model/record-$(CORNER)/blocks/parameters.json tests/cases/model_$(CORNER).json
	cp build/model/record-$(CORNER)/model/parameters_13db.json tests/cases/model_$(CORNER)_13db.json
	cp build/model/record-$(CORNER)/train/codes.toml tests/cases/model_$(CORNER)_codes.toml

# The sign-off on the doubled wire loads, then its figures beside those of a whole run (WIRES_ONE=folder)
# signoff exits 1 on a missed row and still writes every figure, so only a run that could not start (2) stops here.
WIRES_ONE ?= build/signoff/rx
WIRES_TWO ?= build/signoff/wires2
WIRES_RUN = signoff run signoff/rx.toml -D netlists=build/wires2 --only spec --out $(WIRES_TWO)
.PHONY: wire-loads
wire-loads: $(PACKAGES) netlists channels wire-netlists
	$(WIRES_RUN) || [ $$? = 1 ]
	$(PYTHON) scripts/wire_loads.py --one $(WIRES_ONE) --two $(WIRES_TWO) --two-command '$(WIRES_RUN)' --out doc/wire_loads.md

# Every row's worst figure and margin in a whole sign-off run, beside the doubled wire-load report (MARGINS_RUN=folder)
MARGINS_RUN ?= build/signoff/rx
MARGINS_COMMAND ?= signoff run signoff/rx.toml
.PHONY: margins
margins: | $(PACKAGES)
	$(PYTHON) scripts/margins.py --run $(MARGINS_RUN) --command '$(MARGINS_COMMAND)' --out doc/margins.md

# Pictures of the CTLE and slicer drawings for the documents (xschem on a virtual display)
SCHEMATIC_PNGS := doc/ctle_schematic.png doc/slicer_candidate_schematic.png doc/slicer_schematic.png
.PHONY: schematic-pngs
schematic-pngs: $(SCHEMATIC_PNGS)

doc/ctle_schematic.png: GEOMETRY := 2400x760
doc/slicer_candidate_schematic.png: GEOMETRY := 1700x990
doc/slicer_schematic.png: GEOMETRY := 2600x720
doc/%_schematic.png: cells/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p $(HOME)/.xschem
	xvfb-run -a -s '-screen 0 3000x1400x24' xschem -q --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set dark_colorscheme 0; set initial_geometry $(GEOMETRY)' \
	  --command 'xschem zoom_full; xschem print png $@' $<
