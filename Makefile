PYTHON ?= python3
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZING ?=
LIMITS := signoff/pulsegen.limits.toml
GAINCELL_LIMITS := signoff/edram.limits.toml
GAINCELL_TABLES := $(wildcard data/characterisation/gaincell_*.csv)
TABLES := $(wildcard data/characterisation/*.csv)
TOOL := PYTHONPATH=. $(PYTHON) -m asaru_pulse
SOURCES := $(wildcard asaru_pulse/*.py asaru_pulse/pulsegen/*.py asaru_pulse/pulsegen/templates/* \
	asaru_pulse/pulsegen/decks/*)
GAINCELL_SOURCES := $(wildcard asaru_pulse/gaincell/*.py asaru_pulse/gaincell/templates/* asaru_pulse/gaincell/decks/*)
WORKERS ?= 4
WIRING_CASES := $(addprefix tests/cases/area/,five_stages.json wide_driver.json floor.json long_devices.json \
	large_capacitor.json) tests/cases/wide_cell.json
MODEL_ERROR := $(wildcard data/model_error.json)
MODULATOR := build/ook/ook_modulator.so

.PHONY: all netlist layout ook test signoff clean characterise characterise-check wiring wiring-cases validate \
	validate-short validate-mismatch specs ook-step characterise-gaincell characterise-gaincell-check gaincell \
	verilog-check views-check timing datasheet datasheet-check

all: netlist layout ook gaincell array lef

netlist: build/pulsegen/pulsegen.spice build/pulsegen/pulse_window.spice
layout: build/gds/pulsegen.gds
ook: $(MODULATOR)

# the tool's sizing, or a given one with SIZING=file
build/pulsegen/sizing.json: $(LIMITS) $(TABLES) data/wiring.json $(MODEL_ERROR) $(SOURCES) $(SIZING)
	mkdir -p $(@D)
ifeq ($(SIZING),)
	$(TOOL) size $(LIMITS) --out $@
else
	cp $(SIZING) $@
endif

build/pulsegen/pulsegen.spice: build/pulsegen/sizing.json $(SOURCES)
	$(TOOL) render $< --out $(@D)

# the pulse bench's window, from the widest predicted pulse of this sizing
build/pulsegen/pulse_window.spice: build/pulsegen/sizing.json $(LIMITS) $(TABLES) data/wiring.json $(MODEL_ERROR) $(SOURCES)
	$(TOOL) window $< --limits $(LIMITS) --out $@

build/gds/pulsegen.gds: build/pulsegen/sizing.json layout/pulsegen.tcl
	mkdir -p $(@D) build/magic
	SIZING=$< GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pulsegen.tcl > build/magic/pulsegen.log 2>&1 || { tail -20 build/magic/pulsegen.log; exit 1; }
	test -s $@

# the ook bench's d_cosim library, by ngspice's Verilator front end; vlnggen exits 0 even when Verilator fails,
# so the old folder is removed first and the library checked after
$(MODULATOR): rtl/ook_modulator.v
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(CURDIR)/rtl/ook_modulator.v > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -s $@ || { tail -20 $(@D)/vlnggen.log; exit 1; }

# every corner of the limits file: never a prerequisite of the build, which reads the committed tables
characterise:
	$(TOOL) characterise --workers $(WORKERS)

characterise-check:
	$(TOOL) characterise --corners tt_27_1v20 --workers $(WORKERS) --out build/characterisation --compare data/characterisation

# the gain cell's tables, at every corner of its limits file
characterise-gaincell:
	$(TOOL) characterise --limits $(GAINCELL_LIMITS) --workers $(WORKERS)

characterise-gaincell-check:
	$(TOOL) characterise --limits $(GAINCELL_LIMITS) --corners tt_27_1v20 --workers $(WORKERS) \
		--out build/characterisation-gaincell --compare data/characterisation

gaincell: build/gaincell/gaincell.spice build/gds/gaincell.gds build/gaincell/retention_window.spice

build/gaincell/sizing.json: $(GAINCELL_LIMITS) $(GAINCELL_TABLES) $(SOURCES) $(GAINCELL_SOURCES)
	mkdir -p $(@D)
	$(TOOL) size $(GAINCELL_LIMITS) --out $@

build/gaincell/gaincell.spice: build/gaincell/sizing.json $(SOURCES) $(GAINCELL_SOURCES)
	$(TOOL) render $< --out $(@D)

# the retention bench's stop levels and ceiling, from this sizing's predictions
build/gaincell/retention_window.spice: build/gaincell/sizing.json $(GAINCELL_LIMITS) $(SOURCES) $(GAINCELL_SOURCES)
	$(TOOL) retention-window $< --limits $(GAINCELL_LIMITS) --out $@

build/gds/gaincell.gds: build/gaincell/sizing.json layout/gaincell.tcl
	mkdir -p $(@D) build/magic
	SIZING=$< GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/gaincell.tcl > build/magic/gaincell.log 2>&1 || { tail -20 build/magic/gaincell.log; exit 1; }
	test -s $@

ARRAY_SOURCES := $(wildcard asaru_pulse/array/*.py asaru_pulse/array/templates/*)
CONTROLLER := build/array/row_controller.so

.PHONY: array
array: build/edram8x8/edram8x8.spice build/gds/edram8x8.gds $(CONTROLLER)

build/edram8x8/edram8x8.spice: build/gaincell/sizing.json $(SOURCES) $(GAINCELL_SOURCES) $(ARRAY_SOURCES)
	$(TOOL) array $< --out $(@D)

build/gds/edram8x8.gds: build/gaincell/sizing.json build/edram8x8/edram8x8.spice layout/edram8x8.tcl layout/gaincell.tcl
	mkdir -p $(@D) build/magic
	SIZING=$< GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/edram8x8.tcl > build/magic/edram8x8.log 2>&1 || { tail -20 build/magic/edram8x8.log; exit 1; }
	test -s $@

# the pattern bench's row controller, timed by delays in its Verilog, hence --timing
$(CONTROLLER): rtl/row_controller.v
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --timing $(CURDIR)/rtl/row_controller.v > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -s $@ || { tail -20 $(@D)/vlnggen.log; exit 1; }

.PHONY: lef
lef: build/lef/pulsegen.lef build/lef/gaincell.lef build/lef/edram8x8.lef

# the pins follow the configuration's port order
build/lef/pulsegen.lef: signoff/pulsegen.toml
build/lef/gaincell.lef build/lef/edram8x8.lef: signoff/edram.toml

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p $(@D) build/magic
	CELL=$* GDS=$< CONFIG=$(filter signoff/%.toml,$^) LEF=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/magic/$*_lef.log 2>&1 || { tail -20 build/magic/$*_lef.log; exit 1; }
	test -s $@

# width variants of the pulse generator, each built from its committed sizing into a folder of its own
VARIANT_SIZINGS := $(wildcard data/variants/*.json)
VARIANTS := $(basename $(notdir $(VARIANT_SIZINGS)))
VARIANT_WIDTHS ?= 310 325

.PHONY: variants variants-size
variants: $(foreach variant,$(VARIANTS),build/variants/$(variant)/pulse.sp build/variants/$(variant)/pulsegen.gds)

build/variants/%/pulse.sp: data/variants/%.json $(LIMITS) $(TABLES) data/wiring.json $(MODEL_ERROR) $(SOURCES) \
		benches/pulse.sp
	$(TOOL) variant $< --out $(@D)

build/variants/%/pulsegen.gds: build/variants/%/pulse.sp layout/pulsegen.tcl
	mkdir -p build/magic
	SIZING=$(@D)/sizing.json GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pulsegen.tcl \
		> build/magic/pulsegen_$*.log 2>&1 || { tail -20 build/magic/pulsegen_$*.log; exit 1; }
	test -s $@

# sizes the variants of VARIANT_WIDTHS with the size command's check and writes their sizings for commit; never
# part of make or CI, which build the committed sizings
variants-size:
	$(TOOL) taps $(LIMITS) --widths $(VARIANT_WIDTHS) --workers $(WORKERS) --out data/variants

# the variant with the native shunt, built from its committed sizing
.PHONY: nvt nvt-size
nvt: build/nvt/pulse.sp build/nvt/pulsegen.gds
build/nvt/pulse.sp: data/shunt/nvt.json $(LIMITS) $(TABLES) data/wiring.json $(MODEL_ERROR) $(SOURCES) benches/pulse.sp
	$(TOOL) variant $< --out $(@D)
build/nvt/pulsegen.gds: build/nvt/pulse.sp layout/pulsegen.tcl
	mkdir -p build/magic
	SIZING=$(@D)/sizing.json GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pulsegen.tcl \
		> build/magic/pulsegen_nvt.log 2>&1 || { tail -20 build/magic/pulsegen_nvt.log; exit 1; }
	test -s $@
# sizes the native-shunt variant with the size command's check and names it for commit; never part of make or CI
nvt-size:
	$(TOOL) size $(LIMITS) --shunt nvt --variant nvt --workers $(WORKERS) --out build/nvt-size/nvt.json
	mkdir -p data/shunt && cp build/nvt-size/nvt.json data/shunt/nvt.json
# the shunt study's tables from the sign-off runs of the pulse generator and the native-shunt variant
.PHONY: study study-check
study:
	$(TOOL) shunt-study
study-check:
	$(TOOL) shunt-study --out build/study/corners.md --check doc/shunt/corners.md
# refreshes the model's wiring estimate from the layout just built
wiring: all
	signoff extract signoff/pulsegen.toml
	$(TOOL) wiring build/extracted/pulsegen.spice --sizing build/pulsegen/sizing.json --out data/wiring.json

# per-net wiring of other sizings, each laid out and extracted in its own copy of the project
wiring-cases:
	for sizing in $(WIRING_CASES); do \
		name=$$(basename $$sizing .json); copy=build/wiring/$$name; \
		rm -rf $$copy && mkdir -p $$copy && cp -r Makefile asaru_pulse benches data layout signoff $$copy/ && \
		$(MAKE) -C $$copy SIZING=$(CURDIR)/$$sizing all && \
		(cd $$copy && signoff extract signoff/pulsegen.toml) && \
		$(TOOL) wiring $$copy/build/extracted/pulsegen.spice --sizing $$sizing --totals \
			--out tests/cases/wiring/$$name.json || exit 1; \
	done
	$(TOOL) wiring-check $(addprefix tests/cases/wiring/,$(notdir $(WIRING_CASES)))

# the model against ngspice on the extracted layout of each sizing of the validation set; writes data/model_error.json
validate: netlist
	$(TOOL) validate --workers $(WORKERS)

# two sizings at two corners, for CI
validate-short: netlist
	$(TOOL) validate --sizings default three_one_small_driver --corners tt_27_1v20 ss_85_1v08 \
		--workers $(WORKERS) --out build/validate-short

# the mismatch term against 30 copies of each rendered sizing of the set at the four extreme corners; not in CI
specs: all
	$(TOOL) specs --workers $(WORKERS) --jobs 2 $(if $(DRAW),--draw $(DRAW))

validate-mismatch: netlist
	$(TOOL) spread --set --samples 30 --corners ss_m40_1v08 ss_85_1v08 ff_m40_1v32 ff_85_1v32 \
		--workers $(WORKERS) --out build/spread

# the ook bench against a 5 ps maximum step with in driven by a pwl source of the same edges, on the extracted
# layout at tt_27_1v20; the two fine runs take most of an hour each, so never part of make or CI
ook-step: all
	signoff extract signoff/pulsegen.toml
	$(TOOL) ook-step build/extracted/pulsegen.spice --corner tt_27_1v20 --fine 5p --source --out build/ook-step

# each behavioural model alone in Icarus at every corner of its timing file
verilog-check:
	$(TOOL) verilog-check

# after sign-off: the timing files regenerated from the runs, and the models against ngspice at tt_27_1v20
views-check:
	$(TOOL) timing --out build/views --check views
	$(TOOL) verilog-compare

# writes the timing files of views/ from the last sign-off run of each block
timing:
	$(TOOL) timing --out views

# the datasheets and their plots from the last sign-off run of each block
datasheet:
	$(TOOL) datasheet --out doc/datasheet

# after sign-off: the datasheets written again from the runs, their tables held to the committed ones
datasheet-check:
	$(TOOL) datasheet --check doc/datasheet --out build/datasheet

test: verilog-check
	PYTHONPATH=. $(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/pulsegen.toml

clean:
	rm -rf build
