# dogleg_vref build and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PACKAGES := numpy scipy pytest matplotlib klayout
CELLS := vref_core vref_amp vref_startup vref_trim vref_filter
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists layout extracted main vbe model-long pytest signoff pending test datasheet clean

all: main

# Python packages that the project imports, and the folder xschem wants in HOME
setup:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@mkdir -p $(HOME)/.xschem

# netlists from the schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym | setup
	@mkdir -p build/xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# drawn core: Magic writes the GDS, then the rppd arrays get their EXTBlock
layout: build/layout/vref_core.gds

build/layout/vref_core.gds: layout/vref_core.tcl layout/extblock.py | setup
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_core.tcl > build/layout/magic.log 2>&1 || \
	  { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no GDS"; tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $@ vref_core

# drawn core extracted by signoff, with the schematic's npn settings put back
extracted: build/extracted/vref_core_sim.spice

build/extracted/vref_core_sim.spice: build/layout/vref_core.gds build/xschem/vref_core.spice layout/extracted.py
	signoff extract -D simulated= signoff/vref_core.toml vref_core
	$(PYTHON) layout/extracted.py build/extracted/vref_core.spice $@

# power-up and trim at the typical corner
main: setup netlists extracted
	signoff sim signoff/dogleg_vref.toml power_up --corner tt
	signoff sim signoff/dogleg_vref.toml trim --corner tt

# VBE(T) block run that sets R1/R0, recorded in doc/runs/vbe_tt.txt
vbe:
	signoff sim signoff/dogleg_vref.toml vbe --corner tt

# model statistics on 10,000 chips and a 1 C grid at every corner, recorded in doc/runs/model_long.txt
LONG_CORNERS := tt ss_cold ff_hot

model-long: netlists extracted
	@mkdir -p build/model_long
	@status=0; for corner in $(LONG_CORNERS); do \
	  echo "== model $$corner"; \
	  DOGLEG_MODEL_CHIPS=10000 DOGLEG_MODEL_TEMP_STEP=1 signoff sim signoff/dogleg_vref.toml model --corner $$corner \
	    --out build/model_long/$$corner > build/model_long/$$corner.log 2>&1 || status=1; \
	done; \
	$(PYTHON) -m dogleg_vref.model_record build/model_long $(LONG_CORNERS) > doc/runs/model_long.txt; \
	cat doc/runs/model_long.txt; exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: netlists extracted
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

# datasheet plots in doc/ from the last signoff run of dogleg_vref
datasheet: setup
	$(PYTHON) -m dogleg_vref.datasheet build/signoff/dogleg_vref doc --table --model

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# signoff/pending is printed whatever pytest and the verdict say, and any failure still fails the target
test: setup
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; \
	exit $$status

clean:
	rm -rf build
