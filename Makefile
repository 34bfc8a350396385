PYTHON ?= python3
CORNER ?= tt
BLOCKS := $(basename $(notdir $(wildcard benches/*.sp)))
RUN = build/blocks/$(CORNER)/$@

.PHONY: all gmid blocks test clean $(BLOCKS)

all: gmid blocks

gmid:
	$(PYTHON) tools/gmid.py

# BLOCK DECKS
# Each deck runs in its own folder beside header.spice (the corner's models)
# and cells.spice (every cell), as signoff lays out a command bench.
blocks: $(BLOCKS)

$(BLOCKS):
	mkdir -p $(RUN)
	$(PYTHON) tomvara/corners.py $(CORNER) $(RUN)/header.spice
	cat cells/*.spice > $(RUN)/cells.spice
	cp benches/$@.sp $(RUN)/
	cd $(RUN) && ngspice -b $@.sp > $@.log 2>&1 || (tail -20 $@.log; exit 1)
	@grep -E '^[a-z_0-9]+ = ' $(RUN)/$@.log | sed 's/^/$@ $(CORNER): /'

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
