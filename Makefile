# Durix build and checks

PYTHON ?= python3
SCHEMATICS := $(wildcard xschem/cells/*.sch)
NETLISTS := $(patsubst xschem/cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CORNER ?= tt

.PHONY: all netlists test signoff check loop ring-noise clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/cells/%.sch $(wildcard xschem/cells/*.sym) $(wildcard xschem/symbols/*.sym) tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

loop: netlists
	signoff sim signoff/durix.toml loop --corner $(CORNER)

ring-noise: netlists
	signoff sim signoff/durix.toml ring_noise --corner $(CORNER)

clean:
	rm -rf build
