# ourea-rx build

SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
CHANNELS := build/channel/channel_10db.sp build/channel/channel_13db.sp
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
PACKAGES := build/.packages

.PHONY: all netlists channels test lane review-% clean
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

channels: $(CHANNELS) doc/channel_loss.png

build/channel/channel_%db.sp: ourea/channel.py | $(PACKAGES)
	@mkdir -p build/channel
	$(PYTHON) -m ourea.channel --loss-db $* --out $@

doc/channel_loss.png: ourea/channel.py | $(PACKAGES)
	$(PYTHON) -m ourea.channel --plot $@

test: $(PACKAGES) netlists channels
	$(PYTHON) -m pytest -q tests

# The lane on transistors at one corner (default tt)
lane: $(PACKAGES) netlists channels
	$(PYTHON) -m ourea.lane --corner $(CORNER) --cells build/cells.spice --dir build/lane/$(CORNER)

# A design review run at one corner
review-%: netlists
	$(PYTHON) scripts/run_deck.py benches/review/$*.sp --corner $(CORNER) --dir build/review/$*-$(CORNER)

clean:
	rm -rf build
