# cavmix build and check targets

LEAVES := cavmix_gm cavmix_quad cavmix_load cavmix_lobuf cavmix_ifbuf cavmix_bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlist sizing test signoff iip2 clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

sizing:
	$(PYTHON) -m cavmix.sizing

test: netlist
	$(PYTHON) -m pytest -q -rxX tests

signoff: netlist
	signoff run signoff/cavmix.toml

clean:
	rm -rf build
