# ==============================================================================
#  Makefile   builds the veecap macro from source
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists clean

all: netlists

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

clean:
	rm -rf $(BUILD)
