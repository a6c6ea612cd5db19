# dunrake entry points. `make run` and `make test` set up the virtual environment they need first.
# BLOCKS are the blocks built so far, DRAWN those of them with a layout, CHIPS the chip
# configurations under cfg/.
BLOCKS   ?= ota pump
DRAWN    ?= ota pump
CHIPS    ?= tilt wrist
CFG      ?= wrist
PYTHON   ?= python3
VENV     := .venv
STAMP    := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup run test test-pytest pytest lut study size layout designs signoff pending clean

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

# Copy the small views of every chip and block from build/NAME/ to designs/NAME/ for committing.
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
# file they write (build/NAME/, build/runs/NAME/, build/signoff/BLOCK-NAME/). Each job runs under
# dunrake.budget, which writes its CPU and wall time to build/cpu/JOB.json; the last line sums them
# (printed when a job failed too, then the failure's status is kept).
TEST_JOBS := lut pytest $(addprefix chip-,$(CHIPS))
BUDGET    := python3 -m dunrake.budget
test: $(STAMP)
	rm -rf build/cpu
	$(BUDGET) run lut -- $(MAKE) --no-print-directory lut
	$(MAKE) --no-print-directory -j $(words pytest $(CHIPS)) --output-sync=target test-pytest \
	  $(addprefix test-chip-,$(CHIPS)); status=$$?; \
	  $(MAKE) --no-print-directory pending; $(BUDGET) sum $(TEST_JOBS) && exit $$status

# The unit tests on pytest-xdist workers, beside the chips' jobs: PYTEST_WORKERS of them, tests
# that share an expensive module fixture held on one worker (--dist loadgroup, tests/conftest.py).
PYTEST_WORKERS ?= 4
test-pytest: $(STAMP)
	$(BUDGET) run pytest -- python3 -m pytest -q -n $(PYTEST_WORKERS) --dist loadgroup --no-loadscope-reorder --durations=30

test-chip-%: $(STAMP)
	$(BUDGET) run chip-$* -- $(MAKE) --no-print-directory chip-$*

chip-%: $(STAMP)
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
