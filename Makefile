PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt
# the CPUs this process may use
JOBS := $(shell nproc)
BLOCKS := $(basename $(notdir $(wildcard benches/*.sp)))
RUN = build/blocks/$(CORNER)/$@
TANK_GDS := build/gds/vco_tank.gds
TANK_EXTRACTED := build/extracted/vco_tank.spice

.PHONY: all gmid lsweep vosc-study blocks test signoff check lock clean layout extract signoff-tank $(BLOCKS)

all: gmid blocks

gmid: $(TANK_EXTRACTED)
	$(PYTHON) tools/gmid.py

# Channel-length sweep of the cross pair, recorded in doc/vco_length_sweep.md
lsweep: $(TANK_EXTRACTED)
	$(PYTHON) tools/length_sweep.py

# Varactor C-V and tuning with the wells on vosc, recorded in doc/vosc_bias.md
vosc-study: $(TANK_EXTRACTED)
	$(PYTHON) tools/vosc_study.py

# BLOCK DECKS
# Each deck runs in its own folder beside header.spice (the corner's models)
# and cells.spice (every cell), as signoff lays out a command bench, and its
# operating point is checked before its analyses (tools/block.py).
blocks: $(BLOCKS)

# The decks that hold the tank simulate its schematic, but wait for the
# extraction like every other target that simulates the oscillator.
vco_tank varactor: $(TANK_EXTRACTED)

$(BLOCKS):
	mkdir -p $(RUN)
	$(PYTHON) tomvara/corners.py $(CORNER) $(RUN)/header.spice
	cat $(filter-out cells/tomvara.spice,$(wildcard cells/*.spice)) > $(RUN)/cells.spice
	cp benches/$@.sp $(RUN)/
	$(PYTHON) tools/block.py $@ $(RUN) $(CORNER) || (tail -20 $(RUN)/$@.log; exit 1)
	@grep -E '^[a-z_0-9]+ = ' $(RUN)/$@.log | sed 's/^/$@ $(CORNER): /'

test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Only a last line of SIGNOFF PASS is signed off; OPEN means every failure is pending.
signoff:
	signoff run signoff/tomvara.toml

# TANK LAYOUT
# The GDS is built, never committed; the picture is. layout and extract
# always redraw and extract again, the file targets only when their sources
# are newer. A bench run alone refuses a missing extraction, so every target
# that runs one depends on the file and a fresh clone draws and extracts the
# tank first.
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/vco_tank.py $(TANK_GDS)

$(TANK_GDS): layout/vco_tank.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/vco_tank.py $@

doc/tank_layout.png: layout/plot_layout.py layout/vco_tank.py
	$(MAKE) layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/vco_tank.gds $@

# The extraction that benches run alone simulate (build/extracted/vco_tank.spice).
extract: layout
	signoff extract signoff/tank.toml vco_tank

$(TANK_EXTRACTED): $(TANK_GDS) cells/vco_tank.spice signoff/tank.toml
	signoff extract signoff/tank.toml vco_tank

signoff-tank:
	signoff run signoff/tank.toml

# The tank is drawn and extracted first, because every bench that holds the
# oscillator simulates its extraction; then the tests, its own sign-off and
# the IP's. The block decks run beside the IP's sign-off at the lowest
# priority, on the cores it leaves idle, mostly while its faults run one core
# each; they have no time limit, so they only wait. Their log follows.
check:
	$(MAKE) extract
	$(MAKE) test
	$(MAKE) signoff-tank
	mkdir -p build
	nice -n 19 $(MAKE) -j$(JOBS) all > build/blocks.log 2>&1 & blocks=$$!; \
	$(MAKE) signoff; signed=$$?; \
	wait $$blocks; built=$$?; \
	echo "== block decks at $(CORNER) (make all, run beside the IP's sign-off)"; cat build/blocks.log; \
	test $$signed -eq 0 && test $$built -eq 0

# MAIN JOB
# The closed loop at typical, then the lock-transient plot from its run folder.
lock: $(TANK_EXTRACTED)
	TOMVARA_CORNER=tt $(PYTHON) benches/loop.py
	$(PYTHON) tools/plot_lock.py build/run/loop/tt doc/lock_transient.png

# RAMP STUDIES AND BLOCK POWER
# The ramp plot reads the parameters that the model bench leaves in its run
# folder, and a missing one is made by the model bench at its corner.
RAMP_PARAMETERS ?= build/run/model/slow/model_parameters.json
.PHONY: ramp power
ramp: $(RAMP_PARAMETERS)
	$(PYTHON) tools/ramp_study.py $(RAMP_PARAMETERS) --output doc/ramp.png

# Order-only on the extraction: a fresh extraction of the same drawing
# does not call for the model bench again.
build/run/model/%/model_parameters.json: | $(TANK_EXTRACTED)
	TOMVARA_CORNER=$* $(PYTHON) benches/model.py

power: $(TANK_EXTRACTED)
	TOMVARA_CORNER=$(CORNER) $(PYTHON) tools/block_power.py

# CROSSINGS AND VERTICES
# Every block deck and row bench once at each crossing and vertex of the corners,
# outside CI, recorded in doc/crossings.md. CORNERS picks a subset (names, or
# crossings or vertices). The whole sweep takes about 12 CPU hours. The tank is
# extracted first, because every bench that holds the oscillator simulates it.
.PHONY: crossings
crossings: $(TANK_EXTRACTED)
	$(PYTHON) tools/crossings.py --record doc/crossings.md $(if $(CORNERS),--corners $(CORNERS))

# HOLD OVER TEMPERATURE
# The whole transistor deck (benches/cycles.py) at each temperature end on the
# code and vi that the model's search and lock picked at the other, at tt, slow
# and fast, one corner a worker, outside CI, recorded in doc/hold.md. Each corner
# reads the model bench's parameters at that corner; tools/hold.py fits them
# again where they were fitted on other cells (a redrawn tank).
HOLD_CORNERS ?= tt slow fast
.PHONY: hold
hold: $(TANK_EXTRACTED) $(foreach corner,$(HOLD_CORNERS),build/run/model/$(corner)/model_parameters.json)
	$(PYTHON) tools/hold.py --record doc/hold.md $(HOLD_CORNERS)

# DESIGN REVIEW R8
# The duty bench on copies with a comparator offset and a skewed divider, outside CI.
.PHONY: duty-review
duty-review:
	$(PYTHON) tools/duty_review.py --record doc/duty_review.md

# LOGIC FLOW
# The stock OpenROAD flow on the control logic, its outputs under build/flow.
.PHONY: flow
flow:
	flow/run.sh build/flow

clean:
	rm -rf build
