# Two commands do all set-up on a fresh machine:  make demo  (grade every lab's reference)  and  make test.
PY ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: demo demo-short test test-fast bench clean

$(STAMP): requirements.txt pyproject.toml
	@$(PY) -c 'import sys; assert sys.version_info[:2] == (3, 11), "Python 3.11 is required, found " + sys.version'
	$(PY) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(BIN)/pip install --quiet --disable-pip-version-check --no-deps --no-build-isolation -e .
	@touch $@

# Grade every lab's reference solution at tt, ss and ff; reports under build/demo/.
demo: $(STAMP)
	$(BIN)/lodge demo

# The short form (fewer FFT points, fewer Monte Carlo seeds): what CI runs inside `make test`.
demo-short: $(STAMP)
	$(BIN)/lodge demo --short

test: $(STAMP)
	$(BIN)/pytest -q

# Only the tests that start no EDA tool (seconds).
test-fast: $(STAMP)
	$(BIN)/pytest -q -m "not sim and not layout"

bench: $(STAMP)
	$(BIN)/lodge bench

clean:
	rm -rf build
