# ---------------------------------------------------------------------------
# Makefile   Dalia simulation, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/dalia.toml
CORNER  ?= tt
PYTHON  ?= python3

deps_ok := $(shell $(PYTHON) -c 'import numpy, scipy, pytest, klayout.db' 2>/dev/null && echo yes)

.PHONY: deps sim logic flow test pytest signoff offset-tt charge ron clock cmfb latch balance-paths ota vcm noise-island crossings frame-time layout layout-leaves layout-top routes routes-built layout-png rules datasheet-deps datasheet clean

# Python packages of the measurement scripts and tests
deps:
ifneq ($(deps_ok),yes)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest klayout
endif

# Whole amplifier at one corner on the drawn cells: gain and offset in
# both ranges
sim: deps layout
	signoff sim $(CONFIG) amp --corner $(CORNER)

# Block runs, model in Icarus and transistor gain at one corner
.PHONY: model
model: deps layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# Controller bench around the model and its reset test, in Icarus
logic:
	sh benches/logic.sh

# Controller and model over the bench's 245 frames, one line a CLK rise,
# for the datasheet's range-change plot
build/logic/range_record.txt: tb/dalia_ctrl_tb.sv rtl/dalia_ctrl.sv model/dalia_model.sv
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/range_record.vvp $^
	vvp -n build/logic/range_record.vvp +noise=0 +record=$@ > build/logic/range_record.log
	grep -q '^failures = 0$$' build/logic/range_record.log

# Controller through the stock OpenROAD flow, under build/flow
flow:
	sh flow/run.sh build/flow

test: pytest rules signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the drawn cells and the
# controller that the cosim bench loads are built first
signoff: deps layout routes-built build/logic/ctrl_cosim.vvp
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== $$config"; signoff run $$config || status=1; \
	done; exit $$status

# dalia_ctrl compiled for d_cosim
build/logic/ctrl_cosim.vvp: benches/ctrl_cosim.sv rtl/dalia_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# Offset at typical with mismatch, both fall settings
offset-tt: layout
	signoff sim $(CONFIG) offset --corner tt --samples 20 --at fall=1,4

# ---------------------------------------------------------------------------
# Block runs, results recorded in doc/block_runs.rst
# ---------------------------------------------------------------------------

charge:
	scripts/ngspice_corner $(CORNER) benches/block/charge.sp

noise-island:
	scripts/ngspice_corner $(CORNER) benches/block/noise_island.sp

# Each bench of benches/crossings.toml once at each crossing of the ranges,
# outside CI; every run's figures and log land in build/crossings
CROSSINGS := ss_hot_low ff_hot_low ff_cold_wcs ss_cold_bcs
space := $(subst ,, )
comma := ,
CROSSING_BENCHES := ota ron vcm clock cmfb latch charge amp cosim model settle startup loop noise

crossings: deps layout build/logic/ctrl_cosim.vvp
	mkdir -p build/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench"; \
		signoff sim benches/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) -j 4 \
			--out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 || status=1; \
		grep -vE '^(profile|Not a sign-off)' build/crossings/$$bench.txt; \
	done; exit $$status

ron:
	scripts/ngspice_corner $(CORNER) benches/block/switch_ron.sp

clock:
	scripts/ngspice_corner $(CORNER) benches/block/clock_phases.sp

cmfb:
	scripts/ngspice_corner $(CORNER) benches/block/cmfb_cm.sp

latch:
	scripts/ngspice_corner $(CORNER) benches/block/range_latch.sp

balance-paths:
	scripts/ngspice_corner $(CORNER) benches/block/balance_paths.sp

ota:
	scripts/ngspice_corner $(CORNER) benches/block/ota_gain.sp

vcm:
	scripts/ngspice_corner $(CORNER) benches/block/vcm_load.sp

# Ten frames of the top deck on one core, for the CPU budget
frame-time: deps layout
	@start=$$(date +%s.%N); signoff sim $(CONFIG) amp --corner tt > /dev/null; \
	end=$$(date +%s.%N); python3 -c "print(f'amp bench, 10 frames at tt: {$$end - $$start:.1f} s wall')"

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Each leaf script in layout/ writes its cell, the generated subcells and
# a GDS into build/layout. The top script then places the leaves and adds
# a LEF. Magic exits with 0 after a Tcl error, so the log and the outputs
# are checked too.
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LYP        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PNG_PY     := import sys, klayout.lay as lay; view = lay.LayoutView(); view.load_layout(sys.argv[1]); view.load_layer_props(sys.argv[2]); view.max_hier(); view.set_config("background-color", "\#ffffff"); view.set_config("grid-visible", "false"); view.set_config("text-visible", "false"); view.zoom_fit(); view.save_image(sys.argv[3], 800, 800)

TOP          := dalia
TOP_SCRIPT   := layout/$(TOP).tcl
LEAF_SCRIPTS := $(filter-out $(TOP_SCRIPT),$(wildcard layout/*.tcl))

# Cells placed in the top cell, read from its schematic
PLACED := awk 'tolower($$1) == ".subckt" { inside = tolower($$2) == "$(TOP)"; next } \
	inside && tolower($$1) == ".ends" { inside = 0 } \
	inside && tolower($$1) ~ /^x/ { sub(/[ \t]*[$$;].*/, ""); print $$NF }' spice/$(TOP).sp

layout: layout-leaves
	@$(MAKE) --no-print-directory layout-top

layout-leaves:
	rm -rf build/layout
	mkdir -p build/layout
	for script in $(LEAF_SCRIPTS); do \
		cell=$$(basename $$script .tcl); \
		(cd build/layout && $(MAGIC) $(CURDIR)/$$script < /dev/null > $$cell.log 2>&1); \
		if [ $$? -ne 0 ] || grep -q '^Error' build/layout/$$cell.log || \
		   [ ! -s build/layout/$$cell.mag ] || [ ! -s build/layout/$$cell.gds ]; then \
			tail -20 build/layout/$$cell.log; echo "layout: $$script failed" >&2; exit 1; \
		fi; \
	done

# Magic makes an empty cell for a placed cell that it cannot find, with no
# Error line, so every placed cell is checked before Magic starts. Magic
# also says that the top script's own new cell couldn't be read, so that
# one line is let through.
layout-top:
	rm -f $(addprefix build/layout/$(TOP).,mag gds lef log)
	@[ -f $(TOP_SCRIPT) ] || { echo "layout of $(TOP): there is no $(TOP_SCRIPT)" >&2; exit 1; }
	@cells=$$($(PLACED)) || exit 1; \
	[ -n "$$cells" ] || { echo "layout of $(TOP): spice/$(TOP).sp places no cell in $(TOP)" >&2; exit 1; }; \
	for cell in $$cells; do \
		[ -s build/layout/$$cell.mag ] || \
			{ echo "layout of $(TOP): placed cell $$cell has no build/layout/$$cell.mag" >&2; exit 1; }; \
	done
	(cd build/layout && $(MAGIC) $(CURDIR)/$(TOP_SCRIPT) < /dev/null > $(TOP).log 2>&1); \
	if [ $$? -ne 0 ] || grep -q '^Error' build/layout/$(TOP).log || \
	   grep -v "^Cell $(TOP) couldn't be read" build/layout/$(TOP).log | grep -q "couldn't be read" || \
	   [ ! -s build/layout/$(TOP).mag ] || [ ! -s build/layout/$(TOP).gds ] || [ ! -s build/layout/$(TOP).lef ]; then \
		tail -20 build/layout/$(TOP).log; echo "layout: $(TOP_SCRIPT) failed" >&2; exit 1; \
	fi

# Extractions of the leaves and of the top level, and the route loads
# between cells taken from them, which the benches that build the
# amplifier from its blocks place. signoff/dalia_top.toml holds the
# committed spice/routes.sp equal to the one built here; make routes
# renews it after a change of layout.
LEAF_CELLS := $(basename $(notdir $(LEAF_SCRIPTS)))

routes-built: deps layout
	mkdir -p build/routes
	for cell in $(LEAF_CELLS); do \
		signoff extract signoff/$$cell.toml $$cell > /dev/null || exit 1; \
	done
	signoff extract signoff/dalia_top.toml $(TOP) > /dev/null
	$(PYTHON) scripts/route_loads.py --top build/extracted/$(TOP).spice --leaves build/extracted \
		--schematic spice/$(TOP).sp --routes spice/routes.sp --out build/routes/routes.sp

routes: routes-built
	cp build/routes/routes.sp spice/routes.sp

# Pictures of the drawn cells for the datasheet, in the kit's layer
# colours, the top level last
LEAVES := $(LEAF_CELLS) $(TOP)

layout-png: layout
	for cell in $(LEAVES); do \
		$(KLAYOUT_PY) -c '$(PNG_PY)' build/layout/$$cell.gds $(LYP) doc/layout_$$cell.png || exit 1; \
	done

# Project rule scripts on every drawn cell: LU.b and wide-line spacing
rules: deps layout
	@set -- build/layout/*.gds; [ -e "$$1" ] || { echo "rules: no GDS in build/layout" >&2; exit 1; }; \
	status=0; for gds in "$$@"; do echo "== $$gds"; \
	  $(PYTHON) scripts/rule_lub.py $$gds || status=1; \
	  $(PYTHON) scripts/rule_widespace.py $$gds || status=1; \
	done; exit $$status

# Plotting package of the datasheet script, outside CI
datasheet-deps: deps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || \
		$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib

# Datasheet plots in doc/plots from the last whole sign-off run and the
# script's own sweeps under build/datasheet
datasheet: datasheet-deps layout build/logic/range_record.txt
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build
