# suitra build and test flow

SHELL := /bin/bash
CARGO ?= cargo
SUITRA := target/release/suitra
DESIGN := design/mx2_stage.toml
CONFIG := signoff/mx2_stage.toml
DEVICES_CONFIG := signoff/mx2_devices.toml
LIMITS := signoff/mx2_stage.limits.toml
SIGNOFF_RUN := build/signoff/mx2_stage

# Code that the sweep runs, and code that the sizer runs besides it
TABLE_SOURCES := src/lib.rs src/sizing/mod.rs src/sizing/tables.rs src/bench.rs src/corners.rs src/doc/mod.rs src/doc/plots.rs
SIZE_SOURCES := $(TABLE_SOURCES) src/main.rs src/design.rs src/sizing/cells.rs src/sizing/kit_facts.rs src/sizing/step.rs \
	src/sizing/switches.rs src/sizing/opamp.rs src/sizing/comparator.rs src/sizing/stage.rs

# Files that the sweep and the sizer write last
TABLES := build/gmid/swept
SIZING := build/sizing/mx2_stage.json

.PHONY: all tables size views verify stuck-study settle-study layout check-layout update-views doc-images test clean
.DELETE_ON_ERROR:

all: size views layout check-layout

# Build the tool
$(SUITRA): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	$(CARGO) build --release --locked

# Sweep the devices into gm/ID tables, again only when the sweep's code or the corners change
tables: $(TABLES)
$(TABLES): $(TABLE_SOURCES) $(LIMITS) | $(SUITRA)
	$(SUITRA) --design $(DESIGN) tables --limits $(LIMITS) --out build/gmid
	touch $@

# Size the comparator, the op-amp and the stage's switches from the tables
size: $(SIZING)
$(SIZING): $(TABLES) $(SIZE_SOURCES) $(DESIGN) $(LIMITS) | $(SUITRA)
	$(SUITRA) --design $(DESIGN) size --limits $(LIMITS) --tables build/gmid --out build/sizing

# Write the SPICE views
views: $(SIZING)
	$(SUITRA) --design $(DESIGN) netlist --out build/views --sizing build/sizing

# Compare the predictions with simulations of the schematics
verify: views
	$(SUITRA) --design $(DESIGN) verify --config $(CONFIG) --sizing build/sizing --views build/views

# Start the op-amp core without its clamp, and the op-amp with it, from both rails
stuck-study: views
	$(SUITRA) --design $(DESIGN) study-stuck --config $(CONFIG) --views build/views

# Run the settle bench and the stage against a real second stage at every corner
settle-study: views
	$(SUITRA) --design $(DESIGN) study-settle --config $(CONFIG) --views build/views

# Write the GDS and LEF views, the transistor cells from their netlists
layout: views
	$(SUITRA) --design $(DESIGN) layout --views build/views --gds build/gds --lef build/views

# Check the capacitor array's placement, and the tap rings, dummies and matched pairs of the transistor cells
check-layout: layout
	$(SUITRA) --design $(DESIGN) check-layout build/gds/mx2_cap_array.gds
	$(SUITRA) --design $(DESIGN) check-layout build/gds/mx2_opamp.gds --cell mx2_opamp \
		--netlist build/views/mx2_opamp.spice --pair XM1,XM2
	$(SUITRA) --design $(DESIGN) check-layout build/gds/mx2_devices.gds --cell mx2_devices \
		--netlist build/views/mx2_devices.spice --pair XPA,XPB

# Copy fresh views over the committed ones
update-views: views layout
	cp build/views/*.spice build/views/*.lef views/

# Render the layout picture, the gm/ID curves, the op-amp's Bode plot, and the comparator's and the stage's plots of the user guide
doc-images: layout verify
	klayout -zz -r doc/render_layout.py -rd gds=build/gds/mx2_cap_array.gds -rd png=doc/images/mx2_cap_array.png
	klayout -zz -r doc/render_layout.py -rd gds=build/gds/mx2_devices.gds -rd png=doc/images/mx2_devices.png -rd width=1400 -rd height=1000
	klayout -zz -r doc/render_layout.py -rd gds=build/gds/mx2_opamp.gds -rd png=doc/images/mx2_opamp.png -rd width=800 -rd height=1700
	$(SUITRA) --design $(DESIGN) tables --limits $(LIMITS) --out build/gmid --plot doc/images
	$(SUITRA) --design $(DESIGN) bode --corner tt --config $(CONFIG) --views build/views --png doc/images/mx2_opamp_bode.png
	$(SUITRA) --design $(DESIGN) comparator-plots --corner ss_hot --config $(CONFIG) --views build/views --verify build/verify
	$(SUITRA) --design $(DESIGN) stage-plots --corner ss_hot --config $(CONFIG) --views build/views

# Run the Rust tests, build everything, sign off, and compare the predictions with the sign-off's runs
test:
	$(CARGO) test --release --locked
	$(MAKE) all
	@status=0; signoff run $(DEVICES_CONFIG) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	$(SUITRA) --design $(DESIGN) verify --config $(CONFIG) --sizing build/sizing --views views \
		--signoff $(SIGNOFF_RUN) || [ $$status -ne 0 ] || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
