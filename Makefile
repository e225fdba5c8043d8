# woodlark-tap build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON_EXE ?= python3

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# xschem needs a writable $(HOME)/.xschem, which a clean CI home lacks
XSCHEM_HOME := $(CURDIR)/build/xschem_home

SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all netlist logic logic-bench flow model vectors layout layout-png scan production linearity plots crossings rule-check signoff test clean

all: netlist logic model vectors layout

netlist: $(CELL_NETLISTS) build/cells/tap_bias_nostart.spice

# reference bias without its start-up devices, for the startup bench
build/cells/tap_bias_nostart.spice: build/cells/tap_bias.spice
	sed -e '/^XMstart/d' -e 's/^\.subckt tap_bias /.subckt tap_bias_nostart /' -e 's/^\.ends.*/.ends tap_bias_nostart/' $< > $@
	@! grep -q '^XMstart' $@

logic: build/logic/tap_ctrl.spice build/logic/tap_ctrl.vvp

build/logic/tap_ctrl.spice: rtl/tap_ctrl.sv $(wildcard scripts/synth_ctrl*)
	sh scripts/synth_ctrl.sh build/logic

CELL_MODELS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog

# the serial port in Icarus for the benches that run it through d_cosim
# Icarus rejects the kit's ifnone edge paths, so a copy of the cell models drops them.
build/logic/tap_ctrl.vvp: production/tap_ctrl_cosim.sv rtl/tap_ctrl.sv
	@mkdir -p build/logic
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d;}' $(CELL_MODELS)/sg13g2_stdcell.v > build/logic/sg13g2_stdcell.v
	@! grep -q ifnone build/logic/sg13g2_stdcell.v || { echo "ifnone paths left in build/logic/sg13g2_stdcell.v"; exit 1; }
	iverilog -g2012 -s tap_ctrl_cosim -o $@ production/tap_ctrl_cosim.sv rtl/tap_ctrl.sv \
	  build/logic/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v

logic-bench:
	@sh scripts/logic_bench.sh

# tap_ctrl through the stock OpenROAD flow, into build/flow
flow:
	@sh flow/run.sh build/flow

# a cell may instantiate another, so every schematic and symbol is a prerequisite
build/cells/%.spice: cells/%.sch $(SCHEMATICS) $(wildcard cells/*.sym)
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the drawn attenuator, whose PCells compile their Python into build/ rather than into the kit
layout: build/gds/tap_atten.gds

build/gds/tap_atten.gds: layout/tap_atten.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache \
	  klayout -zz -rd output=$@ -r layout/tap_atten.py

# the committed picture of the layout
layout-png:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache \
	  klayout -zz -rd output=build/gds/tap_atten.gds -rd picture=doc/tap_atten.png -r layout/tap_atten.py

# the Verilog-A path model
model: build/model/tap_path.osdi

build/model/tap_path.osdi: model/tap_path.va
	@mkdir -p build/model
	openvaf $< -o $@

FRAME_LISTS := $(wildcard benches/frames/*.frames)
VECTORS := $(patsubst benches/frames/%.frames,build/vectors/%.inc,$(FRAME_LISTS))

vectors: $(VECTORS)

build/vectors/%.inc: benches/frames/%.frames scripts/frames.tcl
	@mkdir -p build/vectors
	tclsh scripts/frames.tcl $< $@

# the eight channels at tt, read at the pad
scan: all
	@start=$$(date +%s); \
	signoff sim signoff/woodlark_tap.toml scan --corner tt > build/scan.log 2>&1; status=$$?; \
	grep -h '^scan_table' build/signoff/woodlark_tap.sim.scan/spec/scan/tt/run.log | cut -d' ' -f2- | column -t; \
	grep -v '^scan_table' build/scan.log; \
	echo "scan took $$(( $$(date +%s) - start )) s"; exit $$status

# the tester's production sequence on both pads of the path model at tt, outside CI
PRODUCTION_RUN := build/signoff/production.sim.production/spec/production/tt

production: all
	@start=$$(date +%s); \
	signoff sim production/production.toml production --corner tt > build/production.log 2>&1; status=$$?; \
	for table in production_table zero_table differential_table; do \
	  grep -h "^$$table" $(PRODUCTION_RUN)/command.log | cut -d' ' -f2- | column -t; echo; \
	done; \
	cat build/production.log; \
	for check in channels_ok_aout=8 channels_ok_aoutb=8 zero_ok=1 pairs_ok=4; do \
	  grep -q "^$${check%=*} = $${check#*=}$$" $(PRODUCTION_RUN)/command.log \
	    || { echo "production: $${check%=*} is missing or below $${check#*=}"; status=1; }; \
	done; \
	echo "production took $$(( $$(date +%s) - start )) s"; exit $$status

# pad error over each channel's input range on the path model at tt, outside CI
LINEARITY_RUN := build/signoff/production.sim.linearity/spec/linearity/tt

linearity: all
	@start=$$(date +%s); \
	signoff sim production/production.toml linearity --corner tt > build/linearity.log 2>&1; status=$$?; \
	cat build/linearity.log; \
	{ echo "channel max_error_mV at_V"; \
	  for k in 0 1 2 3 4 5 6 7; do \
	    echo "$$k $$(sed -n "s/^max_error_mv_ch$$k = //p" $(LINEARITY_RUN)/command.log) $$(sed -n "s/^max_error_at_v_ch$$k = //p" $(LINEARITY_RUN)/command.log)"; \
	  done; } | column -t; \
	[ "$$(grep -c '^max_error_mv_ch[0-7] = ' $(LINEARITY_RUN)/command.log)" -eq 8 ] || { echo "linearity: a channel has no figure"; status=1; }; \
	grep -q '^linearity_ok = 8$$' $(LINEARITY_RUN)/command.log || { echo "linearity: a channel is off by more than 15 mV somewhere in its range"; status=1; }; \
	echo "linearity took $$(( $$(date +%s) - start )) s"; exit $$status

# datasheet plots from the recorded runs, into doc/plots
plots:
	@sh plots/make_plots.sh

# each block's shortest bench at the crossings, outside CI
crossings: all
	sh scripts/crossings.sh

# the whole sign-off; only SIGNOFF PASS is signed off
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

test: all
	sh tests/run.sh

# LU.b and wide-line spacing on the attenuator
rule-check:
	$(PYTHON_EXE) layout/rule_check.py build/gds/tap_atten.gds

clean:
	rm -rf build simulations
