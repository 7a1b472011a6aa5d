# dogleg_vref build and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vref_core vref_amp vref_startup vref_trim
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists main vbe pytest signoff pending test clean

all: main

# netlists from the schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# power-up and trim at the typical corner
main: netlists
	signoff sim signoff/dogleg_vref.toml power_up --corner tt
	signoff sim signoff/dogleg_vref.toml trim --corner tt

# VBE(T) block run that sets R1/R0, recorded in doc/runs/vbe_tt.txt
vbe:
	signoff sim signoff/dogleg_vref.toml vbe --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
