# cavmix build and check targets

LEAVES := cavmix_gm cavmix_quad cavmix_load cavmix_lobuf cavmix_ifbuf cavmix_bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all setup netlist sizing test signoff check iip2 clean

all: netlist

# packages the checks use; the EDA tools and the kit come with the machine
setup:
	if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -q make patch; fi
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q --disable-pip-version-check \
		numpy==2.4.6 pytest==9.2.0

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

sizing:
	$(PYTHON) -m cavmix.sizing

# pytest exits 5 when it collects nothing, which is not a failure here
test: netlist
	$(PYTHON) -m pytest -q -rxX tests || [ $$? -eq 5 ]

signoff: netlist
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# four mismatch seeds at typical, recorded with the date of the run
iip2: netlist
	signoff sim signoff/cavmix.toml iip2 --corner typical --samples 4 > build/iip2.txt 2>&1; \
		status=$$?; { echo "# make iip2, $$(date -u +%Y-%m-%d), exit $$status"; cat build/iip2.txt; } > runs/iip2.txt; \
		cat runs/iip2.txt; exit $$status

clean:
	rm -rf build
