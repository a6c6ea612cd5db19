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

# The README's test command: the gm/ID tables (the sizing's tests read them), then every job side by
# side (make -j, each job's output printed whole when it ends): the unit tests, and for each chip its
# transfer-function and pump studies and, for every block, the sized schematic's simulated figures
# against the prediction and the block sized, laid out and signed off. No two jobs write one file:
# the chips write build/NAME/, build/runs/NAME/ and build/signoff/BLOCK-NAME/, and within a chip a
# block writes build/NAME/BLOCK/, its own files of build/NAME/benches/ and build/NAME/extracted/,
# and its own run folders; the studies write build/runs/study_*/NAME/. Each job runs under
# dunrake.budget, which writes its CPU and wall time to build/cpu/JOB.json; the last line sums them
# (printed when a job failed too, then the failure's status is kept).
BLOCK_JOBS := $(foreach chip,$(CHIPS),$(addsuffix -$(chip),$(BLOCKS)))
TEST_JOBS  := pytest $(addprefix study-,$(CHIPS)) $(BLOCK_JOBS)
BUDGET     := python3 -m dunrake.budget
test: $(STAMP)
	rm -rf build/cpu
	$(BUDGET) run lut -- $(MAKE) --no-print-directory lut
	$(MAKE) --no-print-directory -j $(words $(TEST_JOBS)) --output-sync=target $(addprefix test-,$(TEST_JOBS)); \
	  status=$$?; $(MAKE) --no-print-directory pending; $(BUDGET) sum lut $(TEST_JOBS) && exit $$status

# The unit tests on pytest-xdist workers: PYTEST_WORKERS of them, tests that share an expensive
# module fixture held on one worker (--dist loadgroup, tests/conftest.py). They run under nice, as
# the blocks' sign-off chains are the longest jobs and the tests have time to spare.
PYTEST_WORKERS ?= 4
test-pytest: $(STAMP)
	$(BUDGET) run pytest -- nice -n 10 python3 -m pytest -q -n $(PYTEST_WORKERS) --dist loadgroup \
	  --no-loadscope-reorder --durations=30

# One chip's studies (test-study-NAME): the transfer functions of the DCV and the transistor pump.
test-study-%: $(STAMP)
	$(BUDGET) run study-$* -- sh -c 'python3 -m dunrake study dcv --cfg cfg/$*.toml && \
	  python3 -m dunrake study pump --cfg cfg/$*.toml'

# One block of one chip (test-BLOCK-NAME, e.g. test-ota-wrist): sized, its benches against the
# prediction, then `dunrake signoff` (size, layout, views, `signoff run`).
JOB_BLOCK = $(word 1,$(subst -, ,$*))
JOB_CHIP  = $(word 2,$(subst -, ,$*))
$(addprefix test-,$(BLOCK_JOBS)): test-%: $(STAMP)
	$(BUDGET) run $* -- sh -c 'python3 -m dunrake size $(JOB_BLOCK) --cfg cfg/$(JOB_CHIP).toml >/dev/null && \
	  python3 -m dunrake bench $(JOB_BLOCK) --cfg cfg/$(JOB_CHIP).toml && \
	  python3 -m dunrake signoff $(JOB_BLOCK) --cfg cfg/$(JOB_CHIP).toml'

# One chip's jobs side by side (make test-chip-NAME), after make lut.
test-chip-%: $(STAMP)
	$(MAKE) --no-print-directory -j $(words study $(BLOCKS)) --output-sync=target test-study-$* \
	  $(addprefix test-,$(addsuffix -$*,$(BLOCKS)))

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
