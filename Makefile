PYTHON ?= python3
CONFIG ?= signoff/bugle_strip.toml
BENCH ?= chain
CORNER ?= tt
STAMP := build/.deps

.PHONY: all deps gmid test bench layout extracted plots signoff crossings rc-case datasheet-plots \
	model-records user-figures clean

all: test signoff

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

deps: $(STAMP)

gmid: $(STAMP)
	$(PYTHON) tools/gmid.py build

test: $(STAMP) gmid
	$(PYTHON) -m pytest -q tests

# DRAWN BLOCKS
DRAWN := bs_csa bs_shaper

layout: $(STAMP)
	$(PYTHON) layout/draw.py $(DRAWN)

# Magic's extraction with each device's fingers merged back into one instance, so a
# transient evaluates each transistor once; every wiring capacitance stays
extracted: layout
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml -D merged= $$cell || exit 1; \
	  $(PYTHON) layout/reduce.py $$cell build/extracted/$$cell.spice spice/$$cell.spice \
	    build/extracted/$${cell}_merged.spice || exit 1; \
	done

plots: layout
	$${PYTHON_EXE:-python3} layout/plot.py $(DRAWN)

# OUTSIDE CI
# each block's shortest bench at the crossings of the ranges, into doc/crossings.md
crossings: $(STAMP) extracted
	$(PYTHON) tools/crossings.py

# the shaper's RC at 0.87 and 1.015 of nominal on a patched copy, into doc/rc_case.md
rc-case: $(STAMP)
	$(PYTHON) tools/rc_case.py

# the datasheet's curves at tt on the extracted core, into doc/plots
datasheet-plots: $(STAMP) extracted
	$(PYTHON) tools/datasheet_plots.py simulate build/sheet
	$(PYTHON) tools/datasheet_plots.py plot build/sheet

# ENC against the strip, linearity from 1 to 100 MIPs and the TS pick over the RC range,
# through the model at every corner, into doc/model_records.md
model-records: $(STAMP) extracted
	rm -rf build/records
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 \
	  --out build/records
	$(PYTHON) tools/model_records.py build/records

# recovery, BUF range, supply ripple and standby current, into doc/user_figures.md
user-figures: $(STAMP) extracted
	$(PYTHON) tools/user_figures.py

# one bench at one corner, while designing
bench: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration, whole; the last line of each is the verdict
signoff: $(STAMP) gmid extracted
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
