# dunrake entry points (`make help` lists them). `make run` and `make test` set up the virtual
# environment they need first. BLOCKS are the blocks built so far and DRAWN those of them with a
# layout, read from dunrake's table of blocks when a recipe needs them; CHIPS the chip configurations
# under cfg/.
BLOCKS   ?= $(call rows)
DRAWN    ?= $(call rows,--drawn)
CHIPS    ?= tilt wrist
CFG      ?= wrist
PYTHON   ?= python3
VENV     := .venv
STAMP    := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the names of dunrake's rows (dunrake/blocks.py); a table that can't be read stops make
rows = $(or $(shell python3 -m dunrake blocks $(1)),$(error `$(strip python3 -m dunrake blocks $(1))` listed no block))

.PHONY: help setup run test test-pytest pytest lut study size layout designs signoff pending clean

setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip "setuptools>=70.1"
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# The main job for one chip: the gm/ID tables, then size, lay out and sign off every block built
# (dunrake run comes later).
run: $(STAMP) lut
	for block in $(BLOCKS); do python3 -m dunrake signoff $$block --cfg cfg/$(CFG).toml || exit 1; done

# gm/ID tables of the four kit devices at tt, ss and ff (build/lut/); up-to-date tables are kept.
LUT_DEVICES := nfet_01v8,pfet_01v8,nfet_g5v0d10v5,pfet_g5v0d10v5
lut: $(STAMP)
	python3 -m dunrake lut --devices $(LUT_DEVICES) --corners tt,ss,ff

# The studies: behavioural DCVs in ngspice against Table I of the VCR paper, and the transistor
# pump against its eq. 8.
study: $(STAMP)
	python3 -m dunrake study dcv --cfg cfg/$(CFG).toml
	python3 -m dunrake study pump --cfg cfg/$(CFG).toml

size: $(STAMP) lut
	for block in $(BLOCKS); do python3 -m dunrake size $$block --cfg cfg/$(CFG).toml || exit 1; done

layout: $(STAMP)
	for block in $(DRAWN); do python3 -m dunrake layout $$block --cfg cfg/$(CFG).toml || exit 1; done

# Copy the small views of every chip and block from build/NAME/ to designs/NAME/BLOCK/ for committing.
designs: $(STAMP) lut
	for chip in $(CHIPS); do for block in $(BLOCKS); do \
	  python3 -m dunrake size $$block --cfg cfg/$$chip.toml >/dev/null || exit 1; \
	  case " $(DRAWN) " in *" $$block "*) python3 -m dunrake layout $$block --cfg cfg/$$chip.toml && \
	    python3 -m dunrake views $$block --cfg cfg/$$chip.toml >/dev/null || exit 1;; esac; \
	  python3 -m dunrake designs $$block --cfg cfg/$$chip.toml || exit 1; done; done

signoff: $(STAMP) lut
	for block in $(BLOCKS); do python3 -m dunrake signoff $$block --cfg cfg/$(CFG).toml || exit 1; done

# The unit tests alone; the sizing's tests read the gm/ID tables.
pytest: $(STAMP) lut
	python3 -m pytest -q

# The README's test command: the gm/ID tables (the sizing's tests read them), then three jobs side by
# side (make -j, each job's output printed whole when it ends): the unit tests, and for each chip
# the transfer-function and pump studies and, for every block, the sized schematic's simulated
# figures against the prediction and the block sized, laid out and signed off. The chips share no
# file they write (build/NAME/, build/runs/NAME/, build/signoff/BLOCK-NAME/).
test: $(STAMP)
	$(MAKE) --no-print-directory lut
	$(MAKE) --no-print-directory -j $(words pytest $(CHIPS)) --output-sync=target test-pytest \
	  $(addprefix test-chip-,$(CHIPS))
	$(MAKE) --no-print-directory pending

test-pytest: $(STAMP)
	python3 -m pytest -q

test-chip-%: $(STAMP)
	python3 -m dunrake study dcv --cfg cfg/$*.toml
	python3 -m dunrake study pump --cfg cfg/$*.toml
	for block in $(BLOCKS); do \
	  python3 -m dunrake size $$block --cfg cfg/$*.toml >/dev/null && \
	  python3 -m dunrake bench $$block --cfg cfg/$*.toml && \
	  python3 -m dunrake signoff $$block --cfg cfg/$*.toml || exit 1; done

pending:
	@echo "---- signoff/pending: the open items"
	@cat signoff/pending

clean:
	rm -rf build

# Every entry point, a line each.
help:
	@echo "make setup        the virtual environment .venv with dunrake installed (the targets below make it first)"
	@echo "make run          the gm/ID tables, then size, lay out and sign off every block for CFG (default wrist)"
	@echo "make lut          the gm/ID tables of the four kit devices at tt, ss and ff (build/lut/)"
	@echo "make study        the behavioural DCV and the transistor pump studies for CFG"
	@echo "make size         size every block for CFG"
	@echo "make layout       draw every block with a layout for CFG"
	@echo "make signoff      size, draw and sign off every block for CFG"
	@echo "make designs      copy the small views of every chip and block to designs/NAME/BLOCK/"
	@echo "make pytest       the unit tests alone"
	@echo "make test         the README's test command: lut, then the unit tests and each chip's chain side by side, then pending"
	@echo "make test-pytest  the unit tests, as make test runs them"
	@echo "make test-chip-NAME  chip NAME's studies, benches and sign-off of every block, as make test runs them"
	@echo "make pending      the open items of signoff/pending"
	@echo "make clean        remove build/"
