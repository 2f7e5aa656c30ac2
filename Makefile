# nostarve build and checks
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := pfd chargepump loopfilter vcobias vcostage vcoload outbuf dff
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIG := signoff/nostarve.toml
CORE_CONFIG := signoff/nostarve_core.toml
TT := tt_1p20V_27C
PYTHON ?= python3
# Debian's python3 carries the plotting packages that .ci/run installs
PLOT_PYTHON ?= /usr/bin/python3

.PHONY: all netlist rtl gds picture typical corners unit test layout model model-cases lockdetect datasheet droop-compare vddh-sweep drift clean

all: netlist rtl

# Schematics
netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and a private undo store so that
# parallel runs do not collide.
$(BUILD)/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(BUILD)/netlist) $< > $(BUILD)/netlist/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# Lock detector for d_cosim
rtl: $(BUILD)/rtl/lockdetect.vvp

$(BUILD)/rtl/lockdetect.vvp: rtl/lockdetect.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# Simulations
typical: netlist rtl gds
	signoff sim $(CONFIG) lock --corner $(TT)

corners: netlist rtl gds
	signoff sim $(CONFIG) lock pumppfd

# Tests of our own measurement code and RTL, then the sign-off
unit: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/lockdetect_tb.vvp tests/lockdetect_tb.sv rtl/lockdetect.sv
	vvp -n $(BUILD)/rtl/lockdetect_tb.vvp
	@# The same RTL with every register on clk, for the clock gate's check
	grep -q 'posedge event_clk' rtl/lockdetect.sv
	sed -e 's/^module lockdetect (/module lockdetect_ungated (/' -e 's/posedge event_clk/posedge clk/' \
	  rtl/lockdetect.sv > $(BUILD)/rtl/lockdetect_ungated.sv
	grep -q '^module lockdetect_ungated (' $(BUILD)/rtl/lockdetect_ungated.sv
	! grep -q 'posedge event_clk' $(BUILD)/rtl/lockdetect_ungated.sv
	iverilog -g2012 -o $(BUILD)/rtl/lockdetect_gate_tb.vvp tests/lockdetect_gate_tb.sv rtl/lockdetect.sv \
	  $(BUILD)/rtl/lockdetect_ungated.sv
	vvp -n $(BUILD)/rtl/lockdetect_gate_tb.vvp

# Both configurations run whole, the small drawn-core one beside the other, and
# either one failing fails the target
test: netlist rtl gds unit
	signoff run $(CORE_CONFIG) > $(BUILD)/core-signoff.log 2>&1 & core_job=$$!; \
	  signoff run $(CONFIG); status=$$?; \
	  wait $$core_job; core=$$?; \
	  cat $(BUILD)/core-signoff.log; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; \
	  [ $$status -eq 0 ] && [ $$core -eq 0 ]

# Drawn core: one Magic run writes every drawn cell's GDS, then its own sign-off
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := $(BUILD)/gds

gds: netlist
	@mkdir -p $(GDS)
	cd $(GDS) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) < /dev/null > magic.log 2>&1 \
	  || { tail -30 magic.log; exit 1; }

layout: gds
	signoff run $(CORE_CONFIG)

# The layout picture in doc/ is generated here and committed
picture: gds
	$(PYTHON) layout/picture.py $(GDS)/core.gds doc/core_layout.png

# Lock detector: its bench around the model, the reset test on the synthesised
# netlist, then the stock ORFS flow
lockdetect: rtl
	logic/lockdetect_bench.sh
	logic/reset_test.sh
	logic/flow.sh

# Datasheet from the last whole sign-off run (make test), with the thin-oxide
# comparison of make droop-compare when it has run
RUN_NAME ?= sign-off run of commit $(shell git rev-parse --short HEAD)
datasheet:
	$(PLOT_PYTHON) doc/make_datasheet.py $(BUILD)/signoff/nostarve --core-run $(BUILD)/signoff/nostarve_core \
	  --run-name "$(RUN_NAME)" --compare $(BUILD)/compare

# The droop bench with a thin-oxide C1, outside CI, beside the hv filter's droop runs of
# the same sign-off run; each corner gets its own folder, since signoff sim empties its --out folder
COMPARE_CORNERS := tt_1p20V_27C ff_1p32V_85C
droop-compare: netlist gds
	for corner in $(COMPARE_CORNERS); do \
	  signoff sim $(CONFIG) droop_lvcap --corner $$corner -j 2 --out $(BUILD)/compare/droop_lvcap_$$corner || exit 1; \
	done

# Block simulations, the model in Icarus and Verilator, one transistor acquisition
model: netlist rtl gds
	signoff sim $(CONFIG) model --corner $(TT) -j 2

# The model's includes in tests/cases, generated from the parameter files there
MODEL_CASES := model_tt model_ff
model-cases:
	for case in $(MODEL_CASES); do \
	  mkdir -p tests/cases/$$case && \
	  $(PYTHON) benches/model.py --write-include tests/cases/$$case.params tests/cases/$$case || exit 1; \
	done

# vddh tone sweep and ramps on the model at tt, into build/vddh_records.txt
vddh-sweep:
	$(PYTHON) model/vddh_records.py
	$(PYTHON) model/vddh_records.py --params tests/cases/model_ff.params --out $(BUILD)/model_ff \
	  --report $(BUILD)/vddh_records_ff.txt

# The held-off control's drift after a long reference loss, at every corner,
# outside CI; each corner gets its own folder
DRIFT_CORNERS := tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C ff_1p08V_85C
drift: netlist gds
	for corner in $(DRIFT_CORNERS); do \
	  signoff sim $(CONFIG) drift --corner $$corner -j 1 --out $(BUILD)/drift/$$corner || exit 1; \
	done


clean:
	rm -rf $(BUILD)
