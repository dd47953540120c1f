# soslice layout sign-off -- Makefile fragment, included from the top Makefile:
#     include flow/signoff/signoff.mk
# Targets:  layout-<block> drc-<block> lvs-<block> pex-<block> lef-<block> access-<block>
#           area-<block> picture-<block> signoff-<block> (all stages)
# The stages depend on layout-% so "make -j" never races on build/<block>/layout.
# Optional: SIGNOFF_ARGS="-blockdir /tmp/x/<block>" (or -builddir DIR, -klayout 0)

SIGNOFF_DIR  := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
SIGNOFF      ?= tclsh $(SIGNOFF_DIR)/signoff.tcl
SIGNOFF_ARGS ?=

layout-%:
	$(SIGNOFF) layout $* $(SIGNOFF_ARGS)
drc-%: layout-%
	$(SIGNOFF) drc $* $(SIGNOFF_ARGS)
lvs-%: layout-%
	$(SIGNOFF) lvs $* $(SIGNOFF_ARGS)
pex-%: layout-%
	$(SIGNOFF) pex $* $(SIGNOFF_ARGS)
lef-%: layout-%
	$(SIGNOFF) lef $* $(SIGNOFF_ARGS)
access-%: lef-%
	$(SIGNOFF) access $* $(SIGNOFF_ARGS)
area-%: layout-%
	$(SIGNOFF) area $* $(SIGNOFF_ARGS)
picture-%: layout-%
	$(SIGNOFF) picture $* $(SIGNOFF_ARGS)
signoff-%:
	$(SIGNOFF) all $* $(SIGNOFF_ARGS)
