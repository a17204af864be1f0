# ============================================================================
# Makefile : build, typical run and tests of isar-carrier
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := conversion ac noise stability power

.PHONY: all rtl typical test unit signoff clean

all: rtl

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

rtl: build/speedup_counter.vvp

build/speedup_counter.vvp: rtl/speedup_counter.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Channel at the typical corner
# ----------------------------------------------------------------------------

typical: rtl
	for bench in $(TYPICAL); do signoff sim signoff/isar.toml $$bench --corner tt || exit 1; done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; the open items are printed before the
# verdict decides the exit status.
signoff: rtl
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
