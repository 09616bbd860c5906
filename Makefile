PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt
VDD ?= 1.08

CELLS := sairamp_bias sairamp_ota sairamp_reset_switch sairamp_comparator sairamp_discharge sairamp_hold_select \
         sairamp_test_source sairamp_bridge_bias sairamp_input_clamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists build check channel mc core model linearity
all: build
build: netlists cosim gates core-layout

# SCHEMATICS TO SPICE
netlists: $(NETLISTS)

build/xschem/%.spice: schematics/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem --netlist_filename $*.spice \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# LOGIC
RTL := rtl/sairamp_counter.sv rtl/sairamp_sequencer.sv rtl/sairamp_logic.sv
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: cosim gates gates-tb logic-tb test tester
cosim: build/cosim/sairamp_cosim.so
gates: build/logic/sairamp_logic_gates.spice

# Both testbenches in Icarus, as the logic bench of the sign-off runs them.
logic-tb: $(RTL) tb/sairamp_logic_tb.sv tb/sairamp_logic_reset_tb.sv sairamp/logic.py
	@mkdir -p build/logic
	$(PYTHON) -m sairamp.logic build/logic/rtl > build/logic/rtl.log || { cat build/logic/rtl.log; exit 1; }
	@cat build/logic/rtl.log
	@grep -q '^failures = 0$$' build/logic/rtl.log
	@grep -q '^unknown_outputs = 0$$' build/logic/rtl.log

# vlnggen names its library after the first .v source, so with .sv sources it
# writes a bare .so, which is renamed here.
build/cosim/sairamp_cosim.so: rtl/sairamp_cosim.sv $(RTL)
	rm -rf build/cosim/work
	mkdir -p build/cosim/work
	cd build/cosim/work && ngspice vlnggen -- --top-module sairamp_cosim \
	  $(addprefix $(CURDIR)/,rtl/sairamp_cosim.sv $(RTL)) > vlnggen.log 2>&1
	@test -f build/cosim/work/.so || { tail -30 build/cosim/work/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv build/cosim/work/.so $@

# The kit's Liberty file is read first so that Yosys knows the pin directions of the mapped flops.
GATES_SCRIPT := read_liberty -lib $(STDCELL_LIB); \
  read_slang $(RTL) --top sairamp_logic; \
  synth -flatten -top sairamp_logic; \
  dfflibmap -liberty $(STDCELL_LIB); \
  abc -liberty $(STDCELL_LIB); \
  opt_clean -purge; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  insbuf -buf sg13g2_buf_1 A X; \
  check -assert; \
  tee -o build/logic/sairamp_logic_gates.stat stat -liberty $(STDCELL_LIB); \
  write_json build/logic/sairamp_logic_gates.json

build/logic/sairamp_logic_gates.spice: $(RTL) sairamp/gates.py
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p '$(GATES_SCRIPT)'
	$(PYTHON) -m sairamp.gates build/logic/sairamp_logic_gates.json $(STDCELL_SPICE) $@

# The mapped netlist runs the same testbenches on the kit's cell models. Icarus cannot
# read their specify blocks, so -gno-specify drops them and the run is functional only.
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
gates-tb: build/logic/sairamp_logic_gates.spice tb/sairamp_logic_tb.sv tb/sairamp_logic_reset_tb.sv sairamp/logic.py
	yosys -q -p 'read_json build/logic/sairamp_logic_gates.json; write_verilog -noattr build/logic/sairamp_logic_gates.v'
	$(PYTHON) -m sairamp.logic build/logic/gates --design build/logic/sairamp_logic_gates.v \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v > build/logic/gates.log \
	  || { cat build/logic/gates.log; exit 1; }
	@cat build/logic/gates.log
	@grep -q '^failures = 0$$' build/logic/gates.log
	@grep -q '^unknown_outputs = 0$$' build/logic/gates.log

# STOCK OPENROAD FLOW
# RTL to a routed, finished layout of the logic in build/flow, with the figures of the sign-off's
# flow bench (flow/run.py).
.PHONY: flow
flow: $(RTL)
	$(PYTHON) flow/run.py $(RTL)

# PYTHON
test:
	$(PYTHON) -m pytest -q tests

tester:
	$(PYTHON) -m sairamp.tester tests/cases/tester_nominal.csv --limits tester.toml

# BENCHES
# One bench at one corner, without the sign-off's other checks.
channel: build
	signoff sim signoff/sairamp.toml channel --corner $(CORNER)

mc: build
	signoff sim signoff/sairamp.toml mc --corner slow --at vdd=$(VDD)

# The model's block runs and the channel's five conversions against it, at one corner.
model: build
	signoff sim signoff/sairamp.toml model --corner $(CORNER)

# The model over every code at each corner, recorded in doc/linearity.md with doc/linearity.png.
LINEARITY_CORNERS := tt slow fast
linearity: build
	@mkdir -p build/linearity
	pids=""; for corner in $(LINEARITY_CORNERS); do \
	  rm -rf build/linearity/$$corner; \
	  signoff sim signoff/sairamp.toml linearity --corner $$corner --out build/linearity/$$corner \
	    > build/linearity/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	[ $$status = 0 ] || { tail -5 build/linearity/*.log; exit 1; }
	$(PYTHON) -m sairamp.plots linearity build/linearity doc/linearity.png doc/linearity.md $(LINEARITY_CORNERS) \
	  --noise-png doc/noise_contributors.png

# THE DRAWN CORE
# layout/sairamp_core.tcl draws sairamp_core in Magic (GDS in build/core). The schematic that
# LVS compares is spice/sairamp_core.spice with the netlists of its three blocks.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_BLOCKS := build/xschem/sairamp_ota.spice build/xschem/sairamp_reset_switch.spice \
               build/xschem/sairamp_comparator.spice
.PHONY: core core-layout core-png
core-layout: build/core/sairamp_core.gds build/core/sairamp_core.spice build/core/sairamp_core.merged.spice

build/core/sairamp_core.gds: layout/sairamp_core.tcl
	@mkdir -p build/core
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sairamp_core.tcl > build/core/magic.log 2>&1 \
	  || { tail -20 build/core/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/core/magic.log; echo "Magic wrote no $@"; exit 1; }

build/core/sairamp_core.spice: spice/sairamp_core.spice $(CORE_BLOCKS)
	@mkdir -p build/core
	{ echo '* generated by make from spice/sairamp_core.spice and the xschem netlists of its blocks'; \
	  cat spice/sairamp_core.spice $(CORE_BLOCKS); } > $@

# Magic's extraction (signoff extract) with each device's parallel fingers merged into one
# multi-finger device as in the schematic, which the benches simulate (sairamp/fingers.py).
# signoff extract reads a configuration without the merged netlist, written here.
build/core/sairamp_core.merged.spice: build/core/sairamp_core.gds build/core/sairamp_core.spice sairamp/fingers.py
	printf '%s\n' 'include = "signoff/sairamp_core.limits.toml"' '[library]' 'cells = ["sairamp_core"]' \
	  'layout = "build/core/sairamp_core.gds"' 'schematic = "build/core/sairamp_core.spice"' > build/core/extract.toml
	rm -f build/extracted/sairamp_core.spice
	signoff extract build/core/extract.toml sairamp_core > build/core/extract.log 2>&1 \
	  || { tail -20 build/core/extract.log; exit 1; }
	$(PYTHON) -m sairamp.fingers build/extracted/sairamp_core.spice $@

# The README's picture of the core (needs the klayout module of $PYTHON_EXE).
core-png: build/core/sairamp_core.gds
	$(PYTHON_EXE) -m sairamp.layout_png build/core/sairamp_core.gds doc/core_layout.png

# The drawn core's sign-off (DRC, LVS, extraction and the loop rows on the extracted core).
core: build core-layout
	signoff run signoff/sairamp_core.toml

# SIGN-OFF
# The tests and the whole sign-off, whose logic bench runs the Icarus testbenches. .ci/run prints
# the list of what is still open after it.
check: build
	$(PYTHON) -m pytest -q tests
	status=0; signoff run signoff/sairamp_core.toml || status=1; \
	  signoff run signoff/sairamp.toml || status=1; exit $$status

# CROSSINGS
# Corners that the specification's ranges allow besides the three of the sign-off, run by hand and
# recorded in doc/crossings.md: each block's shortest bench, the channel and the recovery bench at
# each, without the mismatch samples (CROSSING_SAMPLES).
CROSSINGS := cold_high hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES ?= loop reference_loops references comparator noise channel recovery
CROSSING_SAMPLES ?= 0

.PHONY: crossings
crossings: build
	@mkdir -p build/crossings
	printf '%s\n' 'include = "signoff/sairamp.toml"' \
	  '[[corner]]' 'name = "cold_high"' 'process = "ss"' 'vdd = 1.32' 'temp = -20' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {vdet = 3.3}' \
	  '[[corner]]' 'name = "hot_low"' 'process = "ff"' 'vdd = 1.08' 'temp = 85' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {vdet = 3.3}' \
	  '[[corner]]' 'name = "slow_passives_fast"' 'process = "ss"' 'vdd = 1.08' 'temp = -20' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {vdet = 3.3}' \
	  '[[corner]]' 'name = "fast_passives_slow"' 'process = "ff"' 'vdd = 1.32' 'temp = 85' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {vdet = 3.3}' > build/crossings.toml
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim build/crossings.toml $$bench --corner $$corner --samples $(CROSSING_SAMPLES) --out build/crossings/$$bench.$$corner \
	    > build/crossings/$$bench.$$corner.log 2>&1 & \
	done; wait; done
	grep -h "^row" build/crossings/*.log
