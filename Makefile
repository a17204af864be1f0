# ============================================================================
# Makefile : build, typical run and tests of isar-carrier
# ============================================================================

PYTHON  ?= python3
KLAYOUT ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := conversion iq ac noise stability power filter

.PHONY: all rtl layout picture typical carrier test unit signoff clean

all: rtl layout

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

rtl: build/speedup_counter.vvp

build/speedup_counter.vvp: rtl/speedup_counter.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Drawn stage-one core
# ----------------------------------------------------------------------------
# The sign-off simulates build/extracted/stage1.spice, Magic's extraction of
# the core with its parallel fingers merged. The drawn diffusion of each net
# is kept beside it in stage1.diffusion.

LAYOUT_SOURCES := $(wildcard layout/stage1*.py)

layout: build/gds/stage1.gds build/extracted/stage1.spice

build/gds/stage1.gds: $(LAYOUT_SOURCES)
	$(KLAYOUT) layout/stage1.py

build/extracted/stage1.spice: build/gds/stage1.gds layout/extract.py
	$(KLAYOUT) layout/extract.py $< $@

# committed picture of the layout
picture: build/gds/stage1.gds
	$(KLAYOUT) layout/picture.py $< doc/stage1_layout.png

# ----------------------------------------------------------------------------
# Channel at the typical corner
# ----------------------------------------------------------------------------

typical: rtl layout
	for bench in $(TYPICAL); do signoff sim signoff/isar.toml $$bench --corner tt || exit 1; done

# ----------------------------------------------------------------------------
# Channel at crossed corners, outside CI
# ----------------------------------------------------------------------------
# sweeps/crossed.toml adds the corners to the sign-off configuration. Every
# crossing runs in one call, and the target fails at the end if any run
# did. Settle runs without mismatch at the two crossings where the
# stage-one and stage-two input pairs have the least source-drain voltage
# under the carrier. The log keeps every figure, failures too.

CROSSED        := ss_cold_hv ss_hot_lv ff_cold_lv ff_hot_lv ss_cold_lv_rclow \
                  ff_hot_hv_rchigh sf_tt fs_tt
CROSSED_SETTLE := ff_hot_lv fs_tt
CROSSED_JOBS   ?= 6

.PHONY: crossed

comma := ,
empty :=
space := $(empty) $(empty)

crossed: rtl layout
	mkdir -p build/crossed
	status=0; \
	signoff sim sweeps/crossed.toml ac noise stability power filter \
	    --corner $(subst $(space),$(comma),$(CROSSED)) \
	    --out build/crossed/benches -j $(CROSSED_JOBS) > build/crossed/crossed.log 2>&1 || status=1; \
	signoff sim sweeps/crossed.toml settle --corner $(subst $(space),$(comma),$(CROSSED_SETTLE)) \
	    --samples 0 --out build/crossed/settle -j 2 >> build/crossed/crossed.log 2>&1 || status=1; \
	cat build/crossed/crossed.log; \
	exit $$status

# ----------------------------------------------------------------------------
# Carrier tolerance, outside CI
# ----------------------------------------------------------------------------
# The conversion bench with the carrier at -2, 0 and +1 dBm at the pin (peak
# volts into 50 ohm) and at three phases (I's worst, 45 degrees, Q's worst),
# at every corner. The figures are kept in build/carrier/carrier.log,
# failures too.

CARRIER_LEVELS := 251m,316m,355m
CARRIER_PHASES := 0,-45,-90
CARRIER_JOBS   ?= 8

carrier: rtl layout
	mkdir -p build/carrier
	signoff sim signoff/isar.toml conversion --corner tt,ss_cold,ff_hot \
	    --at carrier=$(CARRIER_LEVELS) --at carrier_phase=$(CARRIER_PHASES) \
	    --out build/carrier/runs -j $(CARRIER_JOBS) > build/carrier/carrier.log 2>&1; \
	status=$$?; cat build/carrier/carrier.log; exit $$status

# ----------------------------------------------------------------------------
# Quadrature balance under mismatch, outside CI
# ----------------------------------------------------------------------------
# The iq bench over 16 fixed-seed mismatch samples at tt. A samples row runs
# only at tt, so sweeps/iq.toml adds the receiver's rows with samples.

IQ_JOBS ?= 8

.PHONY: iq

iq: rtl layout
	mkdir -p build/iq
	signoff sim sweeps/iq.toml iq --corner tt --samples 16 --out build/iq/runs -j $(IQ_JOBS) \
	    > build/iq/iq.log 2>&1; status=$$?; cat build/iq/iq.log; exit $$status

# ----------------------------------------------------------------------------
# Model records and datasheet curves, outside CI
# ----------------------------------------------------------------------------
# The model's block runs at the three corners (curves), with the carrier
# from -20 to +1 dBm (sensitivity) and over 16 mismatch samples (offsets),
# the settle bench at its worst corner, and the ac bench's response at the
# receiver's pins at the three corners (path). Each log in build/records
# keeps the figures, failures too. The plots need matplotlib.

RECORDS       := build/records
RECORD_JOBS   ?= 8
CARRIER_SWEEP := 31.6m,56.2m,100m,178m,251m,316m,355m
SETTLE_CORNER ?= ff_hot
CURVES        := sweeps/model.toml model_blocks --corner tt,ss_cold,ff_hot
SENSITIVITY   := $(CURVES) --at carrier=$(CARRIER_SWEEP)
OFFSETS       := sweeps/model.toml model_blocks --corner tt --samples 16
SETTLING      := signoff/isar.toml settle --corner $(SETTLE_CORNER) --samples 0
PATH_RESPONSE := signoff/isar.toml ac --corner tt,ss_cold,ff_hot

define record
	mkdir -p $(RECORDS)
	signoff sim $(1) --out $(RECORDS)/$(2) -j $(RECORD_JOBS) > $(RECORDS)/$(2).log 2>&1; \
	status=$$?; cat $(RECORDS)/$(2).log; exit $$status
endef

.PHONY: records curves sensitivity offsets settling path plots

records: curves sensitivity offsets settling path

curves: rtl layout
	$(call record,$(CURVES),curves)

sensitivity: rtl layout
	$(call record,$(SENSITIVITY),sensitivity)

offsets: rtl layout
	$(call record,$(OFFSETS),offsets)

settling: rtl layout
	$(call record,$(SETTLING),settling)

path: rtl layout
	$(call record,$(PATH_RESPONSE),path)

# committed curves, from the records above
plots: picture
	$(PYTHON) doc/plots.py gain-noise $(RECORDS)/curves doc/gain_noise.png
	$(PYTHON) doc/plots.py sensitivity $(RECORDS)/sensitivity doc/sensitivity.png
	$(PYTHON) doc/plots.py settling $(RECORDS)/settling $(SETTLE_CORNER) doc/settling.png
	$(PYTHON) doc/plots.py path $(RECORDS)/path doc/path.png

# ----------------------------------------------------------------------------
# Model against the iq bench, and the channel's recorded residual
# ----------------------------------------------------------------------------
# agreement prints, corner by corner, the iq bench's gains at the receiver's
# pins less the model's, from the values.csv of any run that holds both
# (CI's, or `signoff sim signoff/isar.toml model iq --corner
# tt,ss_cold,ff_hot --out DIR` with VALUES=DIR/spec/values.csv). It fails
# above 1 dB. residual writes the settle samples of a sign-off run into
# model/channel_residual.csv for the offset bench, with RUN naming that run
# (for example RUN="the sign-off run of commit 0608e62").

VALUES ?= build/signoff/isar/spec/values.csv

.PHONY: agreement residual

agreement:
	$(PYTHON) model/agreement.py $(VALUES)

residual:
	@test -n "$(RUN)" || { echo "residual: RUN must name the sign-off run" >&2; exit 1; }
	$(PYTHON) model/residual.py $(VALUES) --run "$(RUN)"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff

# The extraction tests read the core's netlist in build/.
unit: layout
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, then the model's gain at the pins is held
# to the iq bench's of the same run; the open items are printed before the
# verdict decides the exit status.
signoff: rtl layout
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== model against the iq bench"; \
	$(PYTHON) model/agreement.py build/signoff/isar/spec/values.csv || status=1; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
