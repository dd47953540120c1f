# soslice -- receiver slice of a FlexRay-style bus driver on SKY130.
#   make              the main job: full flow of the receiver slice and its report
#   make test         the test suite (what CI runs)
#   make sim-BLOCK    simulate a block's benches (GRID=typ|short|full, LEVEL=sch|pex)
#   make check-BLOCK  simulate and hold every figure against spec/spec-table.tsv
#   make unmet        the one list of what is unmet or not built (no simulation)
#   make release      refuses while that list holds a row
#   make views        write the committed views (LEFs, pictures, datasheets, plots, slice_params.vh,
#                     reports) from the last results in build/, where they differ (no simulation)
#   make views-check  compare every committed view with the one made from the last results (fails naming the file)
# Parallel: make -j N check-comp_a check-comp_b ...; within one block the flow runs JOBS ngspice at once.
SHELL  := /bin/bash
TCLSH  ?= tclsh
GRID   ?= short
LEVEL  ?= sch
JOBS   ?= $(shell nproc 2>/dev/null || echo 2)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
FLOW   := $(TCLSH) flow/soslice.tcl

BLOCKS := $(patsubst blocks/%/block.tcl,%,$(wildcard blocks/*/block.tcl))

.PHONY: all main setup test spec models unmet release views views-check clean $(addprefix sim-,$(BLOCKS)) $(addprefix check-,$(BLOCKS))

all: main

main: spec
	$(TCLSH) flow/main.tcl

setup:
	bash .ci/setup

spec:
	$(FLOW) spec

models:
	$(FLOW) models

unmet:
	@$(FLOW) unmet

release:
	@$(FLOW) unmet -release 1

views:
	$(TCLSH) flow/main.tcl -only views -views update

views-check:
	$(TCLSH) flow/main.tcl -only views -views check

# static pattern rules: make skips the implicit-rule search for a .PHONY target, so a plain
# 'check-%:' never ran ("Nothing to be done for 'check-comp_a'")
$(addprefix sim-,$(BLOCKS)): sim-%:
	$(FLOW) sim $* -grid $(GRID) -level $(LEVEL) -j $(JOBS)

$(addprefix check-,$(BLOCKS)): check-%:
	$(FLOW) check $* -grid $(GRID) -level $(LEVEL) -j $(JOBS)

test:
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build

-include flow/signoff/signoff.mk
