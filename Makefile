# holdcurrent_vecmod build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := vm_inbuf vm_ppf vm_cell vm_drv vm_sum vm_bias
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
AC_RUN := build/signoff/vecmod.sim.ac/spec/ac/tt_temp_27.0

.PHONY: all netlists benches ac check signoff pending clean
all: netlists rtl table synth flow benches

# xschem leaf cells to SPICE
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# benches written from the decoder's table; the core's own bench carries the
# blocks around the core as fixtures
FIXTURES := vm_bias vm_inbuf vm_sum vm_drv
benches: build/benches/ac.sp build/benches/core.sp build/benches/gm.sp

build/benches/ac.sp: benches/ac_gen.tcl benches/decode_table.tcl benches/deck_parts.tcl build/ctrl/decode_table.txt
	@mkdir -p $(@D)
	tclsh benches/ac_gen.tcl build/ctrl/decode_table.txt $@

build/benches/core_fixtures.spice: benches/fixtures.tcl $(FIXTURES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	tclsh benches/fixtures.tcl $@ $(FIXTURES:%=build/xschem/%.spice)

build/benches/core.sp: benches/ac_gen.tcl benches/decode_table.tcl benches/deck_parts.tcl build/ctrl/decode_table.txt build/benches/core_fixtures.spice
	tclsh benches/ac_gen.tcl build/ctrl/decode_table.txt $@ build/benches/core_fixtures.spice

build/benches/gm.sp: benches/gm_gen.tcl benches/decode_table.tcl benches/deck_parts.tcl build/ctrl/decode_table.txt \
		spice/vecmod.spice spice/vm_core.spice
	@mkdir -p $(@D)
	tclsh benches/gm_gen.tcl build/ctrl/decode_table.txt $@.partial
	mv $@.partial $@

# The main job: the 64-state .ac run at the typical corner, with its state
# table. It builds only what the deck reads, so neither the logic's netlist nor
# its flow, and the temperature is pinned so that the hot image-ratio row
# does not add a second run.
ac: netlists layout build/benches/ac.sp
	signoff sim signoff/vecmod.toml ac --corner tt --samples 0 --at temp=27
	SIGNOFF_DIR=$(AC_RUN) tclsh benches/ac_post.tcl

# everything CI runs
check: all test em signoff pending

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
	@test -s signoff/pending || echo "(no row is pending)"

clean:
	rm -rf build

include $(wildcard mk/*.mk)
