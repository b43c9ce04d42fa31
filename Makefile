PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK PDK_ROOT
# views, extractions and the sweep build in parallel, one job a core
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)

RECORDS := $(wildcard records/*.yaml)
CELLS := $(basename $(notdir $(RECORDS)))
SOURCES := $(wildcard rfprimitives/*.py rfprimitives/*/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LEFS := $(CELLS:%=build/lef/%.lef)
# cells that hold a coil, which signoff takes with the project's own extraction
PAIRS := $(basename $(notdir $(shell grep -l '^kind: *coil_pair' $(RECORDS) /dev/null)))
COILS := $(basename $(notdir $(shell grep -l '^kind: *spiral_inductor' $(RECORDS) /dev/null))) $(PAIRS)
EXTRACTED := $(COILS:%=build/extracted/%.spice)

# the generator sweep, copies of the records with one to three fields moved, built apart under build/sweep
SWEEP_RECORDS := $(wildcard tests/cases/sweep/*.yaml)
SWEEP_CELLS := $(basename $(notdir $(SWEEP_RECORDS)))
SWEEP_COILS := $(basename $(notdir $(shell grep -l '^kind: *\(spiral_inductor\|coil_pair\)' $(SWEEP_RECORDS) /dev/null)))
SWEEP_VIEWS := $(SWEEP_CELLS:%=build/sweep/gds/%.gds) $(SWEEP_CELLS:%=build/sweep/netlist/%.spice) \
               $(SWEEP_CELLS:%=build/sweep/lef/%.lef) $(SWEEP_COILS:%=build/sweep/extracted/%.spice)

.PHONY: all gds netlist lef models extracted couplings config config-check sweep cell test ring-check signoff check \
        characterise values clean
.DELETE_ON_ERROR:

all: gds netlist lef models

gds: $(GDS)
netlist: $(NETLISTS)
lef: $(LEFS)
models: build/models/inductors.lib

build/gds/%.gds: records/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.build $< --out build --views gds

build/netlist/%.spice: records/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.build $< --out build --views netlist

build/lef/%.lef: records/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.build $< --out build --views lef

# a coil pair draws the coils of the records that it names
$(foreach view,gds/%.gds netlist/%.spice lef/%.lef extracted/%.spice,$(PAIRS:%=build/$(view))): $(RECORDS)

# the inductor2 and inductor3 pi models that signoff reads through spice.include
build/models/inductors.lib: rfprimitives/models/inductor_model.py rfprimitives/layout/technology.py
	$(PYTHON_EXE) -m rfprimitives.models.inductor_model --lib $@

extracted: $(EXTRACTED)

# the cell lists come from the records; make check fails while a written list is out of date
config:
	$(PYTHON_EXE) -m rfprimitives.configuration records --build build --benches --out signoff/primitives.cells.toml
	$(PYTHON_EXE) -m rfprimitives.configuration tests/cases/sweep --build build/sweep --out signoff/sweep.cells.toml

config-check:
	@status=0; \
	$(PYTHON_EXE) -m rfprimitives.configuration records --build build --benches --check \
	  --out signoff/primitives.cells.toml || status=1; \
	$(PYTHON_EXE) -m rfprimitives.configuration tests/cases/sweep --build build/sweep --check \
	  --out signoff/sweep.cells.toml || status=1; \
	exit $$status

build/sweep/gds/%.gds: tests/cases/sweep/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.build $< --out build/sweep --views gds

build/sweep/netlist/%.spice: tests/cases/sweep/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.build $< --out build/sweep --views netlist

build/sweep/lef/%.lef: tests/cases/sweep/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.build $< --out build/sweep --views lef

build/sweep/extracted/%.spice: build/sweep/gds/%.gds tests/cases/sweep/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.extraction.coil_extraction $< --record tests/cases/sweep/$*.yaml --out $@ \
	  --run build/sweep/coil_extraction/$*

# a coil pair of the sweep draws coils of the project's records
$(SWEEP_COILS:%=build/sweep/gds/%.gds): $(RECORDS)

# every case drawn clean, matched and with its rings closed; the cases have no benches, so the run is partial
sweep: $(SWEEP_VIEWS) models
	@status=0; \
	for gds in $(SWEEP_CELLS:%=build/sweep/gds/%.gds); do \
	  $(PYTHON_EXE) -m rfprimitives.checks.ring_check $$gds >/dev/null || { $(PYTHON_EXE) -m rfprimitives.checks.ring_check $$gds; status=1; }; \
	done; \
	signoff run signoff/sweep.toml --only drc,lvs,pex,lef || status=1; \
	exit $$status

# one record's views and its drawn checks alone: make cell RECORD=records/NAME.yaml
cell:
	@test -n "$(RECORD)" || { echo "cell: give RECORD=records/NAME.yaml"; exit 2; }
	@test -f "$(RECORD)" || { echo "cell: $(RECORD): no such record"; exit 2; }
	$(MAKE) --no-print-directory build/gds/$(notdir $(basename $(RECORD))).gds \
	  build/netlist/$(notdir $(basename $(RECORD))).spice build/lef/$(notdir $(basename $(RECORD))).lef models \
	  $(if $(filter $(notdir $(basename $(RECORD))),$(COILS)),build/extracted/$(notdir $(basename $(RECORD))).spice)
	@name=$(notdir $(basename $(RECORD))); rm -rf build/cell/$$name; mkdir -p build/cell/$$name/records; \
	cp $(RECORD) build/cell/$$name/records/; \
	$(PYTHON_EXE) -m rfprimitives.configuration build/cell/$$name/records --build build \
	  --out build/cell/$$name/cells.toml >/dev/null && \
	printf 'include = ["signoff/primitives.limits.toml", "build/cell/%s/cells.toml"]\nname = "cell_%s"\n\n[spice]\ninclude = ["build/models/inductors.lib"]\n' \
	  $$name $$name > build/cell/$$name/signoff.toml && \
	$(PYTHON_EXE) -m rfprimitives.checks.ring_check build/gds/$$name.gds && \
	signoff run build/cell/$$name/signoff.toml --only drc,lvs,pex,lef

build/extracted/%.spice: build/gds/%.gds records/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.extraction.coil_extraction $< --record records/$*.yaml --out $@ --run build/coil_extraction/$*

# coupling lines between the coils of each cell, on the names inside the bench's XDUT instance
COUPLING_PREFIX ?= XDUT
couplings: $(CELLS:%=build/couplings/%.spice)

build/couplings/%.spice: build/gds/%.gds rfprimitives/models/partial_inductance.py rfprimitives/models/couplings.py \
                         rfprimitives/models/inductor_model.py
	$(PYTHON_EXE) -m rfprimitives.models.couplings $< --cell $* --prefix $(COUPLING_PREFIX) --out $@

test:
	$(PYTHON_EXE) -m pytest tests -q -p no:cacheprovider

# guard rings round every device and shield rings round every coil
ring-check: $(GDS)
	@status=0; for gds in $(GDS); do \
	  $(PYTHON_EXE) -m rfprimitives.checks.ring_check $$gds || status=1; \
	done; exit $$status

# both runs go on to the end, so that each prints its open items
signoff: all extracted couplings
	@status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/cascode_driver.toml || status=1; \
	exit $$status

check: all
	@status=0; \
	$(MAKE) --no-print-directory config-check || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory ring-check || status=1; \
	$(MAKE) --no-print-directory sweep || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the records of one kind, by name
records_of = $(basename $(notdir $(shell grep -l '^kind: *$(1) *$$' $(RECORDS) /dev/null)))

# six runs a cell, each view copied out before the next run empties signoff's folder
# every pair and output device unless CHARACTERISED names others
# models, as signoff includes the coils' models in every run
CHARACTERISE_VIEWS ?= schematic extracted
CHARACTERISED := $(call records_of,common_centroid_pair) $(call records_of,output_device)
characterise: models $(CHARACTERISED:%=build/netlist/%.spice) \
              $(if $(filter extracted,$(CHARACTERISE_VIEWS)),$(CHARACTERISED:%=build/gds/%.gds))
	@rm -rf build/characterise build/signoff/primitives.sim.char_*; mkdir -p build/characterise; status=0; \
	for view in $(CHARACTERISE_VIEWS); do \
	  flag=; if [ $$view = schematic ]; then flag=--schematic; fi; \
	  signoff sim signoff/primitives.toml $(CHARACTERISED:%=char_%) --samples 0 $$flag \
	    && cp -r build/signoff/primitives.sim.char_*/spec build/characterise/$$view || status=1; \
	  rm -rf build/signoff/primitives.sim.char_*; \
	done; \
	signoff sim signoff/primitives.toml $(CHARACTERISED:%=char_model_%) --corner tt --samples 0 --schematic \
	  && cp -r build/signoff/primitives.sim.char_model_*/spec build/characterise/model || status=1; \
	rm -rf build/signoff/primitives.sim.char_*; \
	$(PYTHON_EXE) benches/characterise.py build/characterise $(CHARACTERISED) --views $(CHARACTERISE_VIEWS) || status=1; \
	exit $$status

# the value of each passive array beside its target, schematic at tt and extracted at the three corners
# every capacitor, resistor and coil array unless VALUED names others
VALUED := $(call records_of,cap_cmim_array) $(call records_of,rppd_array) $(call records_of,spiral_inductor)
values: $(VALUED:%=build/netlist/%.spice) $(VALUED:%=build/gds/%.gds) models extracted
	@rm -rf build/values build/signoff/primitives.sim.value_*; mkdir -p build/values; status=0; \
	for view in schematic extracted; do \
	  flag=; if [ $$view = schematic ]; then flag="--schematic --corner tt"; fi; \
	  signoff sim signoff/primitives.toml $(VALUED:%=value_%) --samples 0 $$flag \
	    && cp -r build/signoff/primitives.sim.value_*/spec build/values/$$view || status=1; \
	  rm -rf build/signoff/primitives.sim.value_*; \
	done; \
	$(PYTHON_EXE) benches/passive_table.py build/values $(VALUED) || status=1; \
	exit $$status

clean:
	rm -rf build
