#------------------------------------------------------------------------------
# Makefile  Build, simulation and test targets of valor-stage
#------------------------------------------------------------------------------
CORNER  ?= tt
CONFIG  := signoff/valor_stage.toml
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF ?= signoff

export TMPDIR := /tmp

.PHONY: all stage corners crossings wake test unit signoff clean layout extract model datasheet

LAYOUT_CELLS := vs_mdac_array vs_ota vs_cmfb
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: seq

include flow/seq.mk

#==============================================================================
# Benches while designing
#==============================================================================
stage: seq
	$(SIGNOFF) sim $(CONFIG) stage --corner $(CORNER)

corners: seq
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) stage --corner $$corner || exit 1; \
	done

wake: seq
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER)

# The two crossings that the supply and temperature ranges allow, run once
# outside CI and recorded in the design review
crossings: seq layout
	for bench in stage wake; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold --at temp=85 --at vdd=1.71 --at fs_mhz=2.5 || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --at temp=-20 --at vdd=1.71 --at fs_mhz=2.5 || exit 1; \
	done

#==============================================================================
# Drawn core
#==============================================================================
# Each script draws its block from the kit's generators and writes the GDS
# into the folder that Magic runs in. Magic exits 0 on a Tcl error, so the old
# GDS is removed first and a missing one fails.
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
	    < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }

extract: layout
	for cell in $(LAYOUT_CELLS); do \
	    $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
	done

#==============================================================================
# Parts not built yet
#==============================================================================
model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

#==============================================================================
# Tests and sign-off
#==============================================================================
test: unit seq signoff

unit:
	tclsh tests/all.tcl

signoff: seq layout
	@status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
