# ==============================================================================
#  Makefile   builds the veecap macro from source
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: FORCE all netlists layout picture plots cosim gates stimulus logic reset patterns held_read held_edge test check clean

all: netlists layout cosim gates stimulus

# ------------------------------------------------------------------------------
#  Leaf cells
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem comments out the top .subckt and .ends, so they are restored for plain ngspice use
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(@D) $< >/dev/null
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+ /+ /' -e '/^\.end$$/d' $@
	test -s $@

# ------------------------------------------------------------------------------
#  Drawn core
# ------------------------------------------------------------------------------

PYTHON_EXE ?= python3
LAYOUTS    := $(addprefix $(BUILD)/layout/,bitcell.gds replica_cell.gds array.gds)

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.py
	$(PYTHON_EXE) layout/core.py $(BUILD)/layout

# The picture is committed, so it is remade only on request
picture: $(BUILD)/layout/array.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/array.png

# The datasheet plots are committed and drawn from the records in runs/, so
# they too are remade only on request (needs matplotlib)
plots:
	python3 doc/plots.py

# ------------------------------------------------------------------------------
#  Access control for d_cosim
# ------------------------------------------------------------------------------

cosim: $(BUILD)/cosim/veecap_ctrl.so

# vlnggen names its library after a .v source, so the .sv build is renamed
$(BUILD)/cosim/veecap_ctrl.so: rtl/veecap_ctrl.sv rtl/veecap_ctrl_cosim.sv
	rm -rf $(@D) && mkdir -p $(@D)
	cp $^ $(@D)
	cd $(@D) && ngspice vlnggen veecap_ctrl_cosim.sv veecap_ctrl.sv >vlnggen.log 2>&1 || (cat vlnggen.log; false)
	mv $(@D)/.so $@

# ------------------------------------------------------------------------------
#  Access control in transistors
# ------------------------------------------------------------------------------

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ROUTED    := $(BUILD)/flow/results/ihp-sg13g2/veecap_ctrl/base/6_final.v

# Port order of veecap_ctrl as spice/veecap_gates.spice instantiates it
CTRL_PORTS := ce csb web oeb mode addr[5] addr[4] addr[3] addr[2] addr[1] addr[0] \
              din[3] din[2] din[1] din[0] done start we mode_r \
              row_addr[3] row_addr[2] row_addr[1] row_addr[0] col_addr[1] col_addr[0] \
              write_data[3] write_data[2] write_data[1] write_data[0] oe

gates: $(BUILD)/gates/veecap_ctrl.spice

$(ROUTED): rtl/veecap_ctrl.sv flow/config.mk flow/constraint.sdc flow/flow.sh flow/report.tcl flow/preserve.tcl
	bash flow/flow.sh

$(BUILD)/gates/veecap_ctrl.spice: flow/netlist.py $(ROUTED)
	@mkdir -p $(@D)
	python3 flow/netlist.py $(ROUTED) $(KIT_CELLS) $@ '$(CTRL_PORTS)'

# ------------------------------------------------------------------------------
#  Bench stimulus
# ------------------------------------------------------------------------------

stimulus: $(BUILD)/stimulus/.done $(BUILD)/stimulus/control_zero.sp

$(BUILD)/stimulus/.done: veecap/patterns.py
	python3 -m veecap.patterns $(@D)
	touch $@

$(BUILD)/stimulus/control_zero.sp: veecap/control_hold.py veecap/powerup.py $(BUILD)/gates/veecap_ctrl.spice
	python3 -m veecap.control_hold $(BUILD)/gates/veecap_ctrl.spice $@

# ------------------------------------------------------------------------------
#  Logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

logic: $(BUILD)/logic/veecap_ctrl_tb
	vvp -n $<

reset: $(BUILD)/logic/veecap_ctrl_reset_tb
	vvp -n $<

$(BUILD)/logic/%: tb/%.sv rtl/veecap_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/veecap_ctrl.sv $<

# ------------------------------------------------------------------------------
#  Inverse and walking patterns
# ------------------------------------------------------------------------------

# The pattern benches have no sign-off row, so they are run here at tt, one
# core each (make -j2 patterns runs both at once), and recorded in runs/.
# The record keeps every bench's output and exit status, failures too, and
# the target fails unless each bench exits 0 and prints errors=0.
PATTERN_BENCHES := inverse walking
PATTERN_RECORD  := runs/patterns_tt.txt

patterns: $(addprefix $(BUILD)/patterns/,$(addsuffix .txt,$(PATTERN_BENCHES)))
	@{ echo "Inverse and walking patterns, whole macro, tt (tt, 1.2 V, 27 C), fast mode"; \
	   echo; \
	   echo "Made by make -j2 patterns"; \
	   echo; \
	   cat $^; } > $(PATTERN_RECORD)
	@cat $(PATTERN_RECORD)
	@for bench in $(PATTERN_BENCHES); do \
	    grep -q '^exit status 0,' $(BUILD)/patterns/$$bench.txt || exit 1; \
	    grep -Eq "^$$bench tt: errors=0," $(BUILD)/patterns/$$bench.txt || exit 1; \
	done

# Each bench has its own output folder, since signoff sim empties it first
$(BUILD)/patterns/%.txt: FORCE all
	@mkdir -p $(@D)
	@command="signoff sim signoff/veecap.toml $* --corner tt -j 1 --out $(BUILD)/patterns/$*"; \
	commit=$$(git rev-parse --short HEAD); start=$$(date +%s); \
	$$command > $(@D)/$*.log 2>&1; status=$$?; \
	{ echo "Bench $*, on commit $$commit"; \
	  echo "  $$command"; \
	  echo "exit status $$status, $$(( $$(date +%s) - start )) s of wall time on one core"; \
	  echo; \
	  cat $(@D)/$*.log; \
	  echo; } > $@

FORCE:

# ------------------------------------------------------------------------------
#  Held reads after a write
# ------------------------------------------------------------------------------

# A write into row 0 and a read of row 1 in the same column, with the read's
# CE edge inside the write's DONE-high window (held_read) or moved across
# DONE's rise (held_edge), at ss_hot and sf_cold. Each first finds DONE's
# rise and fall at both corners with the read a cycle later, places the read
# edges from them, runs two at a time and writes its record in runs/.
HELD_OUT ?= $(BUILD)/held

held_read held_edge: all
	python3 -m veecap.held_runs $(subst held_,,$@) $(HELD_OUT)

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	python3 -m pytest -q tests

# Only SIGNOFF PASS is signed off; both configurations run whatever the first
# gives, and the open rows are printed after them
check: test
	@status=0; \
	signoff run signoff/array.toml || status=$$?; \
	signoff run signoff/veecap.toml || status=$$?; \
	echo "Open rows (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
