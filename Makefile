# cavmix build and check targets

LEAVES := cavmix_gm cavmix_quad cavmix_load cavmix_lobuf cavmix_ifbuf cavmix_bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/cavmix_*.tcl))
GDS := $(DRAWN:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3

.PHONY: all setup netlist layout rules sizing test signoff check iip2 lo_sweep clean

all: netlist layout

# packages the checks use; the EDA tools and the kit come with the machine, and .ci/run
# installs make itself before it calls this
setup:
	if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -q patch; fi
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q --disable-pip-version-check \
		numpy==2.4.6 pytest==9.2.0

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

# each layout script draws its block and writes build/gds/CELL.gds
layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	$(PYTHON) tools/extblock.py $@

rules: layout
	test -n "$(GDS)" || { echo "no drawn block in layout/" >&2; exit 1; }
	$(PYTHON) tools/rules.py $(GDS)

sizing:
	$(PYTHON) -m cavmix.sizing

test: netlist
	$(PYTHON) -m pytest -q -rxX tests

signoff: netlist layout
	test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/" >&2; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# four mismatch seeds at typical, recorded with the date of the run
iip2: netlist
	signoff sim signoff/cavmix.toml iip2 --corner typical --samples 4 > build/iip2.txt 2>&1; \
		status=$$?; { echo "# make iip2, $$(date -u +%Y-%m-%d), exit $$status"; cat build/iip2.txt; } > runs/iip2.txt; \
		cat runs/iip2.txt; exit $$status

# two-tone IIP3 and the delivered LO at four LO source levels, against the sizing run's optimum
LO_LEVELS := 0.2,0.3,0.4472,0.8
lo_sweep: netlist
	{ echo "# make lo_sweep, $$(date -u +%Y-%m-%d): lo_amp is the LO source EMF a side, V peak"; \
	  signoff sim signoff/cavmix.toml lobuf --corner typical --at lo_amp=$(LO_LEVELS) --out build/signoff/lo_sweep_lobuf; \
	  signoff sim signoff/cavmix.toml twotone --corner typical --at lo_amp=$(LO_LEVELS) --out build/signoff/lo_sweep_twotone; \
	} > build/lo_sweep.txt 2>&1; status=$$?; cp build/lo_sweep.txt runs/lo_sweep.txt; cat runs/lo_sweep.txt; exit $$status

clean:
	rm -rf build
