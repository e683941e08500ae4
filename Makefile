#------------------------------------------------------------------------------
# Makefile  Build, simulation and test targets of valor-stage
#------------------------------------------------------------------------------
CORNER  ?= tt
CONFIG  := signoff/valor_stage.toml
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF ?= signoff

export TMPDIR := /tmp

.PHONY: all stage corners crossings wake test unit signoff clean layout extract model datasheet

CORE_CELLS   := vs_mdac_array vs_ota vs_cmfb
BLOCK_CELLS  := $(CORE_CELLS) vs_comparator vs_ladder vs_bias
LAYOUT_CELLS := $(BLOCK_CELLS) vs_mdac
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: seq

include flow/seq.mk

#==============================================================================
# Benches while designing
#==============================================================================
stage: seq layout
	$(SIGNOFF) sim $(CONFIG) stage --corner $(CORNER)

corners: seq layout
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) stage --corner $$corner || exit 1; \
	done

wake: seq layout
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER)

# The two crossings that the supply and temperature ranges allow, every bench
# once, outside CI, recorded in the design review. Run with make -k -j, so
# that a missed row leaves the other runs going.
CROSS_BENCHES := stage wake model pedestal offset loop noise bias sampling
CROSS_HOT     := --corner ss_cold --at temp=85 --at vdd=1.71
CROSS_COLD    := --corner ff_hot --at temp=-20 --at vdd=1.71

crossings: $(foreach bench,$(CROSS_BENCHES),crossing-$(bench)-hot crossing-$(bench)-cold)

crossing-%-hot: seq layout
	$(SIGNOFF) sim $(CONFIG) $* $(CROSS_HOT) $(if $(filter stage,$*),--at fs_mhz=2.5) \
	    --samples 0 --out build/crossings/$*-hot > build/crossings-$*-hot.log 2>&1 \
	    || { tail -5 build/crossings-$*-hot.log; exit 1; }
	@head -1 build/crossings-$*-hot.log

crossing-%-cold: seq layout
	$(SIGNOFF) sim $(CONFIG) $* $(CROSS_COLD) $(if $(filter stage,$*),--at fs_mhz=2.5) \
	    --samples 0 --out build/crossings/$*-cold > build/crossings-$*-cold.log 2>&1 \
	    || { tail -5 build/crossings-$*-cold.log; exit 1; }
	@head -1 build/crossings-$*-cold.log

#==============================================================================
# Drawn core
#==============================================================================
# Each script draws its block from the kit's generators and writes the GDS
# into the folder that Magic runs in. Magic exits 0 on a Tcl error, so the old
# GDS is removed first and a missing one fails. The assembled core reads the
# three core blocks' GDS from that folder.
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/vs_mdac.gds: $(CORE_CELLS:%=build/layout/%.gds)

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
# Stage model
#==============================================================================
# Block runs, model parameters, the model against the transistor stage, SNDR
# and DR8, at one corner. Its files stay in build/model/sim-$(CORNER).
model: seq layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/sim-$(CORNER)

#==============================================================================
# Datasheet
#==============================================================================
# Plots and tables come from the last signoff run, which make test writes,
# and the layout pictures from the GDS of make layout. Every part is tried
# before the target fails, so that one missing input does not hide another.
DATASHEET_RUN ?= build/signoff/valor_stage

datasheet:
	@status=0; \
	tclsh doc/datasheet.tcl $(DATASHEET_RUN) || status=1; \
	if [ -z "$(PYTHON_EXE)" ]; then \
	    echo "make datasheet: PYTHON_EXE is not set, so the layout pictures can't be drawn" >&2; \
	    status=1; \
	else \
	    for cell in $(LAYOUT_CELLS); do \
	        if [ ! -s build/layout/$$cell.gds ]; then \
	            echo "make datasheet: build/layout/$$cell.gds is missing, run make layout" >&2; \
	            status=1; \
	        elif $(PYTHON_EXE) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png; then \
	            echo "datasheet: wrote $${cell}_layout.png"; \
	        else \
	            status=1; \
	        fi; \
	    done; \
	fi; \
	exit $$status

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
