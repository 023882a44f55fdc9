# ============================================================================
# Makefile   BIAFAD build, benches and tests
# ============================================================================

SHELL   := /bin/bash
BUILD   := build
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists encoder layout extract layout-png test signoff ramp crossed ci clean

all: netlists encoder layout extract

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

netlists: $(NETLIST)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $(BUILD)/xschem

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT    := $(BUILD)/layout/biafad_fcore.gds
LVS_CELLS := biafad_fpair biafad_fload biafad_interp
LVS_NET   := $(patsubst %,$(BUILD)/lvs/%.spice,$(LVS_CELLS))

layout: $(LAYOUT) $(LVS_NET)

# the layout picture of the README, committed; not made in CI
layout-png: $(LAYOUT)
	tclsh scripts/layout_png.tcl $(LAYOUT) biafad_fcore doc/fcore_layout.png

# leaves of the drawn core without their wire estimates, for the match
$(BUILD)/lvs/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $(BUILD)/lvs lvs

# the converter simulates the extraction with its fingers merged
EXTRACTED := $(BUILD)/extracted/biafad_fcore.spice
MERGED    := $(BUILD)/extracted/biafad_fcore_merged.spice

extract: $(MERGED)

$(MERGED): $(LAYOUT) $(LVS_NET) scripts/merge_fingers.tcl spice/biafad_fcore.spice
	signoff extract signoff/biafad_fcore.toml biafad_fcore
	tclsh scripts/merge_fingers.tcl $(EXTRACTED) $@

# Magic writes the generated device cells beside the layout, so it runs in
# its own folder.
$(LAYOUT): layout/biafad_fcore.tcl
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/biafad_fcore.tcl > magic.log 2>&1
	@test -f $@ || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }

# ----------------------------------------------------------------------------
# Tests, sign-off, the typical ramp and the crossed corners
# ----------------------------------------------------------------------------

test:
	tclsh tests/run.tcl

# signoff exits 0 for PASS and OPEN; every open item is in signoff/pending.
# The configurations run side by side, because the converter's benches
# leave cores idle in their last quarter hour; each log is shown after.
signoff: all
	@mkdir -p $(BUILD)/logs
	@pids=""; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > $(BUILD)/logs/$$name.log 2>&1 & pids="$$pids $$!:$$config"; \
	done; \
	status=0; for entry in $$pids; do \
	    pid=$${entry%%:*}; config=$${entry#*:}; name=$$(basename $$config .toml); \
	    wait $$pid || status=1; \
	    echo "== signoff run $$config"; cat $(BUILD)/logs/$$name.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

ramp: all
	signoff sim signoff/biafad.toml ramp --corner tt

# block benches at crossed corners, outside CI; CORNERS picks some of them
crossed: all
	tclsh scripts/crossed.tcl run $(CORNERS)

ci: all test signoff

clean:
	rm -rf $(BUILD) '$$ROOT'

# ----------------------------------------------------------------------------
# Encoder
# ----------------------------------------------------------------------------

ENCODER_RTL     := rtl/biafad_enc_top.v rtl/biafad_enc.sv
ENCODER_LIBRARY := $(BUILD)/enc/biafad_enc_top.so

.PHONY: encoder-bench encoder-cosim encoder-test

encoder: $(ENCODER_LIBRARY) $$ROOT

# vlnggen writes its library and object folder into the working folder, and
# ends with status 0 even when Verilator fails, so the library is checked.
$(ENCODER_LIBRARY): $(ENCODER_RTL)
	rm -rf $(BUILD)/enc
	mkdir -p $(BUILD)/enc
	cd $(BUILD)/enc && ngspice vlnggen $(addprefix $(CURDIR)/,$(ENCODER_RTL)) > vlnggen.log 2>&1
	@test -f $@ || { tail -n 20 $(BUILD)/enc/vlnggen.log; exit 1; }

# Decks name the library as $ROOT/build/enc/..., which signoff resolves. This
# link lets the same decks run by hand from the project root.
$$ROOT:
	ln -sfn . '$$ROOT'

encoder-bench:
	tclsh benches/encoder.tcl

encoder-cosim: encoder
	ngspice -b benches/enc_cosim.sp

encoder-test:
	tclsh tests/encoder/test_parse.tcl

