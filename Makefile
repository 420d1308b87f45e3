# cavmix build and check targets

LEAVES := cavmix_gm cavmix_quad cavmix_load cavmix_lobuf cavmix_ifbuf cavmix_bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/cavmix_*.tcl))
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3

.PHONY: all setup netlist layout rules sizing test signoff check iip2 lo_sweep clean \
	crossings compression drift slow_start s11 area datasheet maps model fault_model

all: netlist layout

# packages the checks use; the EDA tools and the kit come with the machine, and .ci/run
# installs make itself before it calls this
setup:
	if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -q patch; fi
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q --disable-pip-version-check \
		numpy==2.4.6 pytest==9.2.0 klayout==0.30.12 matplotlib==3.10.8

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

# each layout script draws its block and writes build/gds/CELL.gds; the sign-off simulates
# Magic's extraction of it (signoff extract) with the per-finger devices merged
layout: $(GDS) $(MERGED)

build/gds/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	$(PYTHON) tools/extblock.py $@

build/merged/%.spice: build/gds/%.gds build/netlist/%.spice layout/extract.toml tools/merge_fingers.py
	mkdir -p build/merged
	signoff extract layout/extract.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

rules: layout
	test -n "$(GDS)" || { echo "no drawn block in layout/" >&2; exit 1; }
	$(PYTHON) tools/rules.py $(GDS)

sizing: netlist layout
	$(PYTHON) -m cavmix.sizing

test: netlist
	$(PYTHON) -m pytest -q -rxX tests

signoff: netlist layout
	test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/" >&2; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test rules signoff

# four mismatch seeds at typical, recorded with the date of the run
iip2: netlist layout
	signoff sim signoff/cavmix.toml iip2 --corner typical --samples 4 > build/iip2.txt 2>&1; \
		status=$$?; { echo "# make iip2, $$(date -u +%Y-%m-%d), exit $$status"; cat build/iip2.txt; } > runs/iip2.txt; \
		cat runs/iip2.txt; exit $$status

# two-tone gain and IIP3, and the LO fundamental at the quad gates, against the LO source power
# at the locked corners: -6 to +6 dBm available in 2 dB steps, where lo_amp is the source EMF a
# side (0.4472 V peak at 0 dBm). The notes above the last run in runs/lo_sweep.md are kept.
LO_LEVELS := 0.2241,0.2822,0.3552,0.4472,0.563,0.7088,0.8923
lo_sweep: netlist layout
	( signoff sim signoff/cavmix.toml lobuf --corner $(LOCKED) --at lo_amp=$(LO_LEVELS) -j 2 \
		--out build/signoff/lo_sweep_lobuf; lobuf=$$?; \
	  signoff sim signoff/cavmix.toml twotone --corner $(LOCKED) --at lo_amp=$(LO_LEVELS) -j 2 \
		--out build/signoff/lo_sweep_twotone; twotone=$$?; \
	  exit $$((lobuf > twotone ? lobuf : twotone)) ) > build/lo_sweep.txt 2>&1; status=$$?; \
	{ sed '/^## Last run/,$$d' runs/lo_sweep.md 2>/dev/null; \
	  $(PYTHON) tools/records.py lo_sweep --status $$status --levels $(LO_LEVELS) build/lo_sweep.txt \
		build/signoff/lo_sweep_lobuf build/signoff/lo_sweep_twotone; } > build/lo_sweep.md \
		&& mv build/lo_sweep.md runs/lo_sweep.md || status=1; \
	cat runs/lo_sweep.md; exit $$status

clean:
	rm -rf build

# the short benches, then the two-tone run, at the crossings that no locked corner covers;
# outside CI, so a missed row is recorded here and gates nothing
CROSSINGS := fast_hot_low,slow_cold_bcs,typical_bcs,typical_wcs,fast_hot,slow_hot_high,slow_hot_wcs,fast_hot_low_wcs
crossings: netlist layout
	signoff sim crossings/cavmix_crossings.toml convert headroom lobuf --corner $(CROSSINGS) -j 4 \
		--out build/signoff/crossings > build/crossings.txt 2>&1; short=$$?; \
	signoff sim crossings/cavmix_crossings.toml twotone --corner $(CROSSINGS) -j 4 \
		--out build/signoff/crossings_twotone >> build/crossings.txt 2>&1; twotone=$$?; \
	status=$$((short > twotone ? short : twotone)); \
	$(PYTHON) crossings/table.py --status $$status --corners $(CROSSINGS) build/crossings.txt \
		build/signoff/crossings build/signoff/crossings_twotone > runs/crossings.md || status=1; \
	cat runs/crossings.md; exit $$status

# $(call keep_record,NAME,COMMAND): rewrite runs/NAME.md as the notes above its '## Last run' line,
# then what COMMAND prints; it fails, and leaves the record as it was, when COMMAND fails
keep_record = { sed '/^\#\# Last run/,$$d' runs/$(1).md 2>/dev/null; $(2); } > build/$(1).md \
	&& mv build/$(1).md runs/$(1).md

# $(call keep_notes,NAME): rewrite runs/NAME.md as the notes above its '## Last run' line, then
# the last run from build/NAME.txt with its date and exit status, and print it
keep_notes = { sed '/^\#\# Last run/,$$d' runs/$(1).md 2>/dev/null; echo "\#\# Last run"; echo; \
	  echo "make $(1), $$(date -u +%Y-%m-%d), exit $$status:"; echo; \
	  sed 's/^/    /' build/$(1).txt; } > build/$(1).md; \
	mv build/$(1).md runs/$(1).md; cat runs/$(1).md

# conversion at typical against the RF level, -30 to +6 dBm available in 3 dB steps and
# 1.5 dB steps from -12 dBm; rf_amp is the source EMF a side, 0.4472 V peak at 0 dBm.
# The notes above the last run in runs/compression.md are kept.
RF_LOW := 0.01414,0.01998,0.02822,0.03986,0.0563,0.07952,0.1123,0.1335,0.1587,0.1886
RF_HIGH := 0.2241,0.2664,0.3166,0.3763,0.4472,0.5315,0.6317,0.7508,0.8923
compression: netlist layout
	signoff sim signoff/cavmix.toml convert --corner typical --at rf_amp=$(RF_LOW),$(RF_HIGH) -j 4 \
		--out build/signoff/compression > build/compression.txt 2>&1; status=$$?; \
	$(call keep_notes,compression); exit $$status

# the two-tone bench at the five locked corners, each record read over 30 to 80 ns, from later
# 50 ns starts and over two cycles of 20 MHz; the notes above the last run in runs/drift.md are kept
LOCKED := typical,slow_cold,slow_hot,fast_cold,fast_cold_low
drift: netlist layout
	signoff sim signoff/cavmix.toml twotone --corner $(LOCKED) -j 2 \
		--out build/signoff/drift > build/drift.txt 2>&1; status=$$?; \
	$(call keep_notes,drift); exit $$status

# the power-up bench at typical with the bench's DC blocks raised from 20 pF to 100 pF and 1 nF,
# which slow the start through the RF port's 50 ohm terminations; ct_settles must fail at 1 nF
slow_start: netlist layout
	signoff sim signoff/cavmix.toml powerup --corner typical --at dc_block=100p,1n -j 2 \
		--out build/signoff/slow_start > build/slow_start.txt 2>&1; status=$$?; \
	{ echo "# make slow_start, $$(date -u +%Y-%m-%d), exit $$status"; cat build/slow_start.txt; } \
		> runs/slow_start.txt; cat runs/slow_start.txt

# the differential S11 curve from 2.3 to 2.5 GHz at the locked corners, from the curve that the
# sparam deck writes into each run folder; the notes above the last run in runs/s11.md are kept
s11: netlist layout
	signoff sim signoff/cavmix.toml sparam --corner $(LOCKED) -j 2 --out build/signoff/s11 \
		> build/s11.txt 2>&1; status=$$?; \
	$(call keep_record,s11,$(PYTHON) tools/records.py s11 --status $$status build/s11.txt build/signoff/s11) \
		|| status=1; \
	cat runs/s11.md; exit $$status

# bounding boxes of the drawn blocks, for the datasheet's area
area: layout
	$(call keep_record,area,$(PYTHON) tools/records.py area $(GDS)) && cat runs/area.md

# the datasheet's plots, drawn from the records in runs/ alone; no simulation runs here
datasheet:
	$(PYTHON) tools/datasheet.py

# the model's IIP3 maps at the locked corners: against the LO amplitude, and at five reference
# currents, which move the pair bias with every other bias, with the two-tone run at three of them;
# the notes above the last run in runs/model_maps.md are kept
IREFS := 80u,90u,100u,110u,120u
IREFS_TWOTONE := 80u,100u,120u
maps: netlist layout
	signoff sim crossings/cavmix_crossings.toml maps --corner $(LOCKED) --at iref=$(IREFS) -j 3 \
		--out build/signoff/maps > build/maps.txt 2>&1; model=$$?; \
	signoff sim crossings/cavmix_crossings.toml twotone --corner $(LOCKED) --at iref=$(IREFS_TWOTONE) -j 3 \
		--out build/signoff/maps_twotone >> build/maps.txt 2>&1; twotone=$$?; \
	status=$$((model > twotone ? model : twotone)); \
	$(call keep_record,model_maps,$(PYTHON) -m cavmix.maps record --status $$status build/maps.txt \
		build/signoff/maps build/signoff/maps_twotone) || status=1; \
	cat runs/model_maps.md; exit $$status

# the model bench at the five locked corners, with its noise budget; the notes above the last run
# in runs/model.md are kept
model: netlist layout
	signoff sim signoff/cavmix.toml model --corner $(LOCKED) -j 2 --out build/signoff/model \
		> build/model.txt 2>&1; status=$$?; \
	$(call keep_record,model,$(PYTHON) tools/records.py model --corners $(LOCKED) --status $$status \
		build/model.txt) || status=1; \
	cat runs/model.md; exit $$status

# the model bench on a copy of the project with the planted quad fault, to show how far the model
# moves; the notes above the last run in runs/fault_model.md are kept
FAULT := quad_long_gates
fault_model:
	rm -rf build/fault_copy && mkdir -p build/fault_copy
	git ls-files | tar -cf - -T - | tar -xf - -C build/fault_copy
	cd build/fault_copy && patch -p1 -s < tests/faults/$(FAULT).patch
	$(MAKE) -C build/fault_copy -s netlist layout > /dev/null
	cd build/fault_copy && signoff sim signoff/cavmix.toml model --corner $(LOCKED) -j 2 \
		--out build/signoff/model > ../model_$(FAULT).txt 2>&1; status=$$?; cd ../..; \
	$(call keep_record,fault_model,$(PYTHON) tools/records.py model --target fault_model --status $$status \
		build/model_$(FAULT).txt) || status=1; \
	cat runs/fault_model.md; exit $$status
