PYTHON ?= python3
CONFIG ?= signoff/bugle_strip.toml
BENCH ?= chain
CORNER ?= tt
STAMP := build/.deps

.PHONY: all deps gmid test bench signoff clean

all: test signoff

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

deps: $(STAMP)

gmid: $(STAMP)
	$(PYTHON) tools/gmid.py build

test: $(STAMP) gmid
	$(PYTHON) -m pytest -q tests

# one bench at one corner, while designing
bench: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration, whole; the last line of each is the verdict
signoff: $(STAMP) gmid
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
