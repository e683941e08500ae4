#------------------------------------------------------------------------------
# Makefile  Build, simulation and test targets of valor-stage
#------------------------------------------------------------------------------
CORNER  ?= tt
CONFIG  := signoff/valor_stage.toml
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF ?= signoff

export TMPDIR := /tmp

.PHONY: all stage corners wake test unit signoff clean layout extract model datasheet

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

#==============================================================================
# Parts not built yet
#==============================================================================
layout extract model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

#==============================================================================
# Tests and sign-off
#==============================================================================
test: unit seq signoff

unit:
	tclsh tests/all.tcl

signoff: seq
	@status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
