PYTHON ?= python3
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZING ?= data/pulsegen-hand.json
TOOL := PYTHONPATH=. $(PYTHON) -m asaru_pulse
SOURCES := $(wildcard asaru_pulse/*.py asaru_pulse/templates/*)
WORKERS ?= 4

.PHONY: all netlist layout test signoff clean characterise characterise-check

all: netlist layout

netlist: build/pulsegen/pulsegen.spice
layout: build/gds/pulsegen.gds

build/pulsegen/sizing.json: $(SIZING)
	mkdir -p $(@D)
	cp $< $@

build/pulsegen/pulsegen.spice: build/pulsegen/sizing.json $(SOURCES)
	$(TOOL) render $< --out $(@D)

build/gds/pulsegen.gds: build/pulsegen/sizing.json layout/pulsegen.tcl
	mkdir -p $(@D) build/magic
	SIZING=$< GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pulsegen.tcl > build/magic/pulsegen.log 2>&1 || { tail -20 build/magic/pulsegen.log; exit 1; }
	test -s $@

# every corner of the limits file: never a prerequisite of the build, which reads the committed tables
characterise:
	$(TOOL) characterise --workers $(WORKERS)

characterise-check:
	$(TOOL) characterise --corners tt_27_1v20 --workers $(WORKERS) --out build/characterisation --compare data/characterisation

test:
	PYTHONPATH=. $(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/pulsegen.toml

clean:
	rm -rf build
