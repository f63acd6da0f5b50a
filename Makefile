# ------------------------------------------------------------------
# Makefile -- builds and signs off the Golden channels
# ------------------------------------------------------------------

NAME     ?= spectroscopy
BUILD    := build/$(NAME)
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# xschem needs a .xschem folder in HOME, which is empty in CI
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all schematic layout test own-tests signoff clean
.DELETE_ON_ERROR:

all: $(BUILD)/$(NAME).spice $(BUILD)/$(NAME).gds $(BUILD)/$(NAME).lef

# ------------------------------------------------------------------
# Sizes and schematic
# ------------------------------------------------------------------

$(BUILD)/sizes.tcl: profiles/$(NAME).sizes.tcl
	mkdir -p $(BUILD)
	cp $< $@

$(BUILD)/$(NAME).sch: $(BUILD)/sizes.tcl golden/channel.tcl xschem/make_channel.tcl
	tclsh xschem/make_channel.tcl $(BUILD)/sizes.tcl $@

$(BUILD)/$(NAME).spice: $(BUILD)/$(NAME).sch
	mkdir -p $(XSCHEM_HOME)/.xschem
	cd $(BUILD) && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o . -N $(NAME).spice $(NAME).sch
	grep -q '^\.subckt $(NAME) ' $@

schematic: $(BUILD)/$(NAME).spice

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

$(BUILD)/$(NAME).gds $(BUILD)/$(NAME).lef &: $(BUILD)/sizes.tcl golden/channel.tcl $(wildcard layout/*.tcl)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/channel.tcl < /dev/null
	test -s $(BUILD)/$(NAME).gds
	test -s $(BUILD)/$(NAME).lef

layout: $(BUILD)/$(NAME).gds

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

own-tests:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/$(NAME).toml

test: all
	$(MAKE) own-tests
	signoff run signoff/$(NAME).toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
