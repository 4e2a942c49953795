# tersize: build and check dac8.

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
DESIGN := designs/dac8
PHASES := build/phases.txt

# Run a recipe and append its wall time to $(PHASES)
timed = @mkdir -p build; t0=$$(date +%s); $(2); rc=$$?; \
	echo "phase $(1): $$(( $$(date +%s) - t0 )) s (exit $$rc)" | tee -a $(PHASES); exit $$rc

.PHONY: all dac8 test venv size size-check build views arraycheck pytest signoff mc clean

all: dac8

# CACE imports tkinter, which Debian's python3.11 lacks and no Debian 13 package adds
$(BIN)/tersize: pyproject.toml
	@$(PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11)' 2>/dev/null || \
		{ echo "make venv: $(PYTHON) is not a Python 3.11; give one as make PYTHON=/path/to/python3.11" >&2; exit 1; }
	@$(PYTHON) -c 'import tkinter' 2>/dev/null || \
		{ echo "make venv: $(PYTHON) ($$(command -v $(PYTHON))) has no tkinter, which CACE 2.13 imports." >&2; \
		  echo "Use a Python 3.11 built with Tk (for example pyenv install 3.11 after apt-get install tk-dev)" >&2; \
		  echo "and give it as make PYTHON=/path/to/python3.11." >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test,cace]'
	touch $@

venv: $(BIN)/tersize

# The unit-cell stage writes sizing.json, report.md and the gm/ID plot into $(DESIGN)
size: venv
	$(call timed,size,$(BIN)/tersize size $(DESIGN) --until unitcell --jobs $(JOBS))

# The committed sizes must be exactly what the stage makes from the committed settings
size-check: size
	git diff --exit-code -- $(DESIGN)/sizing.json

build: venv
	$(call timed,build,$(BIN)/tersize check $(DESIGN) && $(BIN)/tersize build $(DESIGN))

# The committed LEF and symbol of the core, which signoff compares with the built ones
views: build
	cp build/dac8/lef/dac8_core.lef build/dac8/xschem/dac8_core.sym $(DESIGN)/views/

# Guard ring, dummy ring and segment centroids of the drawn source matrix
arraycheck: build
	$(call timed,arraycheck,$(BIN)/python -m tersize.arraycheck build/dac8/layout/dac8_array.gds --cell dac8_array)

pytest: venv
	$(call timed,tests,$(BIN)/pytest -q -p no:cacheprovider)

signoff: venv
	$(call timed,signoff,PATH=$(CURDIR)/$(BIN):$$PATH signoff run signoff/dac8.toml -j $(JOBS))

dac8: build signoff

test: size-check build arraycheck pytest signoff

# More mismatch samples than CI runs, at the typical corner. --seed 1 draws seeds 10001 and up,
# apart from signoff's 1 to 40.
N ?= 300
mc: build
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/dac8.toml unit dc --samples $(N) --seed 1 \
		--corner tt_27C_1v20 -j $(JOBS) --out build/signoff/mc
	$(BIN)/python -m tersize.measure.samples --samples $(N) build/signoff/mc dc inl_lsb dnl_lsb inl_outn_lsb dnl_outn_lsb
	$(BIN)/python -m tersize.measure.samples --samples $(N) build/signoff/mc unit mismatch_pct

clean:
	rm -rf build
