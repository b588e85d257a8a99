PYTHON ?= python3
COSIM_DIR = build/cosim
RTL = rtl/pelreadout_cosim.v rtl/pelreadout_cal.sv
LAYOUT_DIR = build/layout
MERGED_DIR = build/merged
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim layout layout-preamp layout-trimdac merged channel test signoff plots clean noise-table crossings flow thd-check chop-check

all: cosim

cosim: $(COSIM_DIR)/pelreadout_cosim.so

# vlnggen names the library after the first .v file and writes its objects in the current folder
$(COSIM_DIR)/pelreadout_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp $(RTL) $(COSIM_DIR)/
	cd $(COSIM_DIR) && ngspice vlnggen pelreadout_cosim.v pelreadout_cal.sv > vlnggen.log 2>&1
	test -f $@

layout: layout-preamp layout-trimdac
layout-preamp: $(LAYOUT_DIR)/pelreadout_preamp.gds
layout-trimdac: $(LAYOUT_DIR)/pelreadout_trimdac.gds

# magic exits 0 on a script error, so the written file is the test
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	$(MAGIC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1 || { tail -n 20 $(LAYOUT_DIR)/$*.log; rm -f $@; exit 1; }
	test -f $@

# drawn blocks' extractions, parallel fingers merged
# -D merged= takes the configuration's own extraction away, so that signoff writes Magic's.
merged: $(MERGED_DIR)/pelreadout_preamp.spice $(MERGED_DIR)/pelreadout_trimdac.spice

$(MERGED_DIR)/%.spice: $(LAYOUT_DIR)/%.gds cells/%.spice layout/merge_fingers.py
	rm -f $@ build/extracted/$*.spice
	signoff extract -D merged= signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# the controller through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/flow.py

channel: cosim layout merged
	signoff sim signoff/pelreadout.toml channel --corner tt --samples 0

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout merged
	signoff run signoff/pelreadout.toml

# per-device noise at one corner on the schematic, whose device names are readable, for example make noise-table CORNER=ss_hot
CORNER ?= ff_hot
noise-table: cosim layout merged
	signoff sim signoff/pelreadout.toml noise --corner $(CORNER) --schematic
	$(PYTHON) benches/noise_table.py build/signoff/pelreadout.sim.noise/spec/noise/$(CORNER)/noise_summary.txt

# each block's bench once at the crossings that the locked corners leave out
# the corners are those that the crossing configuration itself names
CROSSINGS = $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' crossings/pelreadout_crossings.toml | grep -vx pelreadout_crossings | paste -sd, -)
JOBS ?= 2
crossings: cosim layout merged
	signoff sim crossings/pelreadout_crossings.toml ac noise stability follower offset_preamp channel \
		--corner $(CROSSINGS) --samples 0 --out build/crossings -j $(JOBS)

# the distortion model's check against a transistor transient at tt and 1.62 V, once, outside CI
thd-check: cosim layout merged
	signoff sim benches/thd_check.toml distortion_tran --corner tt --at vdd=1.62 --out build/thd-check

# the whole chopped calibration at typical, nominal and with five mismatch samples, once, outside CI
chop-check: cosim layout merged
	signoff sim benches/chop_check.toml chop_channel --corner tt --samples 5 --out build/chop-check -j $(JOBS)

clean:
	rm -rf build

# from the last whole run, which holds the model at every corner
plots:
	test -d build/signoff/pelreadout/spec || $(MAKE) signoff
	$(PYTHON) doc/plots.py build/signoff/pelreadout/spec
