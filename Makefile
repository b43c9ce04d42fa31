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

.PHONY: all gds netlist lef test ring-check signoff check clean
.DELETE_ON_ERROR:

all: gds netlist lef

gds: $(GDS)
netlist: $(NETLISTS)
lef: $(LEFS)

build/gds/%.gds: records/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.build $< --out build --views gds

build/netlist/%.spice: records/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.build $< --out build --views netlist

build/lef/%.lef: records/%.yaml $(SOURCES)
	$(PYTHON_EXE) -m rfprimitives.build $< --out build --views lef

test:
	$(PYTHON_EXE) -m pytest tests -q -p no:cacheprovider

# guard rings round every device and shield rings round every coil
ring-check: $(GDS)
	@status=0; for gds in $(GDS); do \
	  $(PYTHON_EXE) -m rfprimitives.ring_check $$gds || status=1; \
	done; exit $$status

# both runs go on to the end, so that each prints its open items
signoff: all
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

clean:
	rm -rf build
