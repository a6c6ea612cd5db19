# dunrake entry points. `make run` and `make test` set up the virtual environment they need first.
CHIPS    ?= tilt wrist
CFG      ?= wrist
PYTHON   ?= python3
VENV     := .venv
STAMP    := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup run test pytest lut study size layout designs signoff pending clean

setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip "setuptools>=70.1"
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# The main job for one chip: the gm/ID tables, then size, lay out and sign off the OTA
# (dunrake run comes later).
run: $(STAMP) lut
	python3 -m dunrake signoff ota --cfg cfg/$(CFG).toml

# gm/ID tables of the four kit devices at tt, ss and ff (build/lut/); up-to-date tables are kept.
LUT_DEVICES := nfet_01v8,pfet_01v8,nfet_g5v0d10v5,pfet_g5v0d10v5
lut: $(STAMP)
	python3 -m dunrake lut --devices $(LUT_DEVICES) --corners tt,ss,ff

# The transfer-function study: behavioural DCVs in ngspice against Table I of the VCR paper.
study: $(STAMP)
	python3 -m dunrake study dcv --cfg cfg/$(CFG).toml

size: $(STAMP) lut
	python3 -m dunrake size ota --cfg cfg/$(CFG).toml

layout: $(STAMP)
	python3 -m dunrake layout ota --cfg cfg/$(CFG).toml

# Copy the small views of every chip from build/NAME/ to designs/NAME/ for committing.
designs: $(STAMP) lut
	for chip in $(CHIPS); do \
	  python3 -m dunrake size ota --cfg cfg/$$chip.toml >/dev/null && \
	  python3 -m dunrake layout ota --cfg cfg/$$chip.toml && \
	  python3 -m dunrake designs --cfg cfg/$$chip.toml || exit 1; done

signoff: $(STAMP) lut
	python3 -m dunrake signoff ota --cfg cfg/$(CFG).toml

# The unit tests alone; the sizing's tests read the gm/ID tables.
pytest: $(STAMP) lut
	python3 -m pytest -q

# The README's test command: the gm/ID tables (the sizing's tests read them), unit tests, then for
# every chip (wrist last) the transfer-function study, the sized schematic's simulated figures
# against the prediction, and the OTA sized, laid out and signed off.
test: $(STAMP)
	$(MAKE) --no-print-directory lut
	python3 -m pytest -q
	for chip in $(CHIPS); do \
	  python3 -m dunrake study dcv --cfg cfg/$$chip.toml && \
	  python3 -m dunrake size ota --cfg cfg/$$chip.toml >/dev/null && \
	  python3 -m dunrake bench ota --cfg cfg/$$chip.toml && \
	  python3 -m dunrake signoff ota --cfg cfg/$$chip.toml || exit 1; done
	$(MAKE) --no-print-directory pending

pending:
	@echo "---- signoff/pending: the open items"
	@cat signoff/pending

clean:
	rm -rf build
