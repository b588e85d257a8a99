PYTHON ?= python3
COSIM_DIR = build/cosim
RTL = rtl/pelreadout_cosim.v rtl/pelreadout_cal.sv

.PHONY: all cosim channel test signoff plots clean

all: cosim

cosim: $(COSIM_DIR)/pelreadout_cosim.so

# vlnggen names the library after the first .v file and writes its objects in the current folder
$(COSIM_DIR)/pelreadout_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp $(RTL) $(COSIM_DIR)/
	cd $(COSIM_DIR) && ngspice vlnggen pelreadout_cosim.v pelreadout_cal.sv > vlnggen.log 2>&1
	test -f $@

channel: cosim
	signoff sim signoff/pelreadout.toml channel --corner tt --samples 0

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/pelreadout.toml

clean:
	rm -rf build

plots: channel
	signoff sim signoff/pelreadout.toml ac --corner tt
	$(PYTHON) doc/plots.py

# preamp layout, drawn by Magic's device generators
.PHONY: layout layout-preamp
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: layout-preamp

layout-preamp: build/layout/pelreadout_preamp.gds

build/layout/pelreadout_preamp.gds: layout/pelreadout_preamp.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pelreadout_preamp.tcl < /dev/null > build/layout/pelreadout_preamp.log 2>&1 \
		|| { tail -n 20 build/layout/pelreadout_preamp.log; rm -f $@; exit 1; }
	test -f $@
