# vibtrim

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= function
CORNER ?= tt

MODEL := build/model/vibtrim.osdi

.PHONY: check build model model-sweep detector-load layout layout-picture test signoff pending centre sim codes averaging codestep bank-unit gate-resistance crossings plots window lock

# Build, test and sign off: the command that CI runs
check: build layout test signoff pending

# Compile the Python and the model, and write the centre study's report
build: model
	$(PYTHON) -m compileall -q vibtrim tests
	mkdir -p build
	$(PYTHON) -m vibtrim.centre | tee build/centre.txt

# Compile the behavioural model for ngspice
model: $(MODEL)

$(MODEL): model/vibtrim.va
	mkdir -p build/model
	openvaf model/vibtrim.va -o $@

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

# One full and one half bank unit in AC at typical, run by ngspice directly. The deck includes
# kit_tt.spice, written here with the same model files and settings as signoff's header.
KIT_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined
KIT_TT := continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
	continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells \
	rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin
bank-unit:
	mkdir -p build/bank_unit
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set ngbehavior=hsa' \
		"setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > build/bank_unit/.spiceinit
	{ echo '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1'; \
		for model in $(KIT_TT); do echo ".include $(KIT_MODELS)/$$model.spice"; done; \
		echo '.temp 27'; echo '.param vdd=1.8'; } > build/bank_unit/kit_tt.spice
	cd build/bank_unit && ngspice -b $(CURDIR)/bench/bank_unit.sp 2>&1 | tee bank_unit.log
	! grep -q -i -E "error|warning: .*not found" build/bank_unit/bank_unit.log

# Trimmed bench on the extracted core with M1's estimated gate resistance in series with its fingers.
# The kit's model has none and the extraction is capacitance only, so this run stands in for it.
GATE_OHMS ?= 2.0
gate-resistance: layout
	$(SIGNOFF) sim signoff/vibtrim.toml function --corner tt --samples 0 --out build/gate_resistance/extracted
	mkdir -p build/gate_resistance/netlist
	cp netlist/vibtrim_buffer.spice netlist/vibtrim_detector.spice build/gate_resistance/netlist/
	sed -E -e 's/^(X[0-9]+ [^ ]+) gate ([^ ]+ VSS sky130_fd_pr__nfet_01v8 .* w=1 l=0.15)$$/\1 gate_m1 \2/' \
		-e '/^\.subckt vibtrim_core /a RGATE gate gate_m1 $(GATE_OHMS)' \
		build/gate_resistance/extracted/netlists/vibtrim_core.spice > build/gate_resistance/netlist/vibtrim_core.spice
	test "$$(grep -c ' gate_m1 ' build/gate_resistance/netlist/vibtrim_core.spice)" -eq 61
	sed -e 's#^schematic = .*#schematic = "build/gate_resistance/netlist/{cell}.spice"#' -e '/^layout = /d' \
		signoff/vibtrim.toml > build/gate_resistance/vibtrim.toml
	$(SIGNOFF) sim build/gate_resistance/vibtrim.toml trimmed --corner $(CORNER) --samples 0 --out build/gate_resistance/run

# Model's gain against the transistors' at every code, its compression and two-tone intercept
# against tone level at every corner; outside CI
model-sweep: model
	$(SIGNOFF) sim signoff/vibtrim.toml model_sweep --samples 0 -j 5 --out build/model_sweep

# Detector bench at every corner with heavier tester loads on DETP and DETN; outside CI.
# Every load is run, and the target fails at the end if any missed the settling row.
DETECTOR_LOADS ?= 3p 5p 10p
detector-load:
	@for load in $(DETECTOR_LOADS); do \
		mkdir -p build/detector_load/$$load; \
		sed -e "s/^cdetp detp 0 2p$$/cdetp detp 0 $$load/" -e "s/^cdetn detn 0 2p$$/cdetn detn 0 $$load/" \
			bench/detector.sp > build/detector_load/$$load/detector.sp; \
		test "$$(grep -c "^cdet[pn] det[pn] 0 $$load$$" build/detector_load/$$load/detector.sp)" -eq 2 || exit 1; \
		sed -e "s#^deck = \"bench/detector.sp\"#deck = \"build/detector_load/$$load/detector.sp\"#" \
			signoff/vibtrim.toml > build/detector_load/$$load/vibtrim.toml; \
		grep -q "^deck = \"build/detector_load/$$load/detector.sp\"" build/detector_load/$$load/vibtrim.toml || exit 1; \
	done
	@status=0; for load in $(DETECTOR_LOADS); do \
		echo "detector into $$load"; \
		$(SIGNOFF) sim build/detector_load/$$load/vibtrim.toml detector --samples 0 -j 5 --out build/detector_load/$$load/run \
			|| { echo "detector into $$load: missed a row or failed, see above"; status=1; }; \
	done; exit $$status

# Whole-circuit benches at the four crossings of process, supply and passives; outside CI
crossings: layout
	$(PYTHON) -m vibtrim.crossings signoff/vibtrim.limits.toml signoff/vibtrim.toml build/crossings
	$(SIGNOFF) sim build/crossings/vibtrim.toml function detector trimmed bypass --samples 0 --out build/crossings/run

# Datasheet plots in doc/ from a sign-off run folder (the default is where `signoff run signoff/vibtrim.toml` writes)
RUN ?= build/signoff/vibtrim
plots:
	$(PYTHON) -m vibtrim.plots $(RUN) doc

# Trimmed bench at typical with the coils at Q 7 to 10 and with more ground return in series with
# Ls (doc/window.rst); outside CI. It uses the GDS that make layout left in build/layout.
window:
	$(PYTHON) -m vibtrim.window signoff/vibtrim.limits.toml signoff/vibtrim.toml build/window
	$(SIGNOFF) sim build/window/vibtrim.toml trimmed --samples 0 -j 4 --out build/window/run

# Copy the locked limits; never run by CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .
