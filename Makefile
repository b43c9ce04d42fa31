PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK PDK_ROOT

RECORDS := $(wildcard records/*.yaml)
CELLS := $(basename $(notdir $(RECORDS)))
SOURCES := $(wildcard rfprimitives/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LEFS := $(CELLS:%=build/lef/%.lef)
# cells that hold a coil, which signoff takes with the project's own extraction
PAIRS := $(basename $(notdir $(shell grep -l '^kind: *coil_pair' $(RECORDS) /dev/null)))
COILS := $(basename $(notdir $(shell grep -l '^kind: *spiral_inductor' $(RECORDS) /dev/null))) $(PAIRS)
EXTRACTED := $(COILS:%=build/extracted/%.spice)

.PHONY: all gds netlist lef models extracted couplings test ring-check signoff check characterise values clean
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
build/models/inductors.lib: rfprimitives/inductor_model.py rfprimitives/technology.py
	$(PYTHON_EXE) -m rfprimitives.inductor_model --lib $@

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds records/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.coil_extraction $< --record records/$*.yaml --out $@ --run build/coil_extraction/$*

# coupling lines between the coils of each cell, on the names inside the bench's XDUT instance
COUPLING_PREFIX ?= XDUT
couplings: $(CELLS:%=build/couplings/%.spice)

build/couplings/%.spice: build/gds/%.gds rfprimitives/partial_inductance.py rfprimitives/couplings.py \
                         rfprimitives/inductor_model.py
	$(PYTHON_EXE) -m rfprimitives.couplings $< --cell $* --prefix $(COUPLING_PREFIX) --out $@

test:
	$(PYTHON_EXE) -m pytest tests -q -p no:cacheprovider

# guard rings round every device and shield rings round every coil
ring-check: $(GDS)
	@status=0; for gds in $(GDS); do \
	  $(PYTHON_EXE) -m rfprimitives.ring_check $$gds || status=1; \
	done; exit $$status

# both runs go on to the end, so that each prints its open items
signoff: all extracted couplings
	@status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/cascode_driver.toml || status=1; \
	exit $$status

check: all
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory ring-check || status=1; \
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
