# vibtrim

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= function
CORNER ?= tt

.PHONY: check build layout layout-picture test signoff pending centre sim codes averaging codestep gate-resistance lock

# Build, test and sign off: the command that CI runs
check: build layout test signoff pending

# Compile the Python and write the centre study's report
build:
	$(PYTHON) -m compileall -q vibtrim tests
	mkdir -p build
	$(PYTHON) -m vibtrim.centre | tee build/centre.txt

# Draw the core in Magic and write its GDS
layout:
	mkdir -p build/layout
	rm -f build/layout/vibtrim_core.gds
	cd build/layout && LAYOUT_OUT=vibtrim_core.gds $(MAGIC) -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/vibtrim_core.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	@grep "^vibtrim_core:" build/layout/magic.log
	test -s build/layout/vibtrim_core.gds

# Picture of the built core for the documents
layout-picture: layout
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=build/layout/vibtrim_core.gds -rd png=doc/vibtrim_core_layout.png

test:
	$(PYTHON) -m pytest -rA tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Design aids
centre:
	$(PYTHON) -m vibtrim.centre

sim:
	$(SIGNOFF) sim signoff/vibtrim.toml $(BENCH) --corner $(CORNER)

codes:
	$(SIGNOFF) sim signoff/vibtrim.toml codes --corner $(CORNER)

averaging:
	$(SIGNOFF) sim signoff/vibtrim.toml averaging --corner $(CORNER)

codestep:
	$(SIGNOFF) sim signoff/vibtrim.toml codestep --corner $(CORNER)

# Trimmed bench on the schematic with M1's estimated gate resistance in series with its gate.
# The kit's model has none, so this run stands in for it.
GATE_OHMS ?= 2.0
gate-resistance:
	mkdir -p build/gate_resistance
	cp netlist/vibtrim_buffer.spice netlist/vibtrim_detector.spice build/gate_resistance/
	sed -e 's/^XM1 D1 GATE SRC /RGATE GATE GATE_M1 $(GATE_OHMS)\nXM1 D1 GATE_M1 SRC /' \
		netlist/vibtrim_core.spice > build/gate_resistance/vibtrim_core.spice
	grep -q '^RGATE GATE GATE_M1' build/gate_resistance/vibtrim_core.spice
	sed -e 's#^schematic = .*#schematic = "build/gate_resistance/{cell}.spice"#' -e '/^layout = /d' \
		signoff/vibtrim.toml > build/gate_resistance/vibtrim.toml
	$(SIGNOFF) sim build/gate_resistance/vibtrim.toml trimmed --corner $(CORNER) --out build/gate_resistance/run

# Copy the locked limits; never run by CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .
