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
	@# The package runs from src/ (a .pth path entry) and the console command is a two-line launcher:
	@# no build back-end (setuptools/wheel) has to be fetched from the registry for our own code.
	$(BIN)/python -c 'import site; open(site.getsitepackages()[0] + "/lodge-src.pth", "w").write("$(CURDIR)/src\n")'
	printf '#!%s\nimport sys\nfrom lodge.cli import main\nsys.exit(main())\n' "$(CURDIR)/$(BIN)/python" > $(BIN)/lodge
	chmod +x $(BIN)/lodge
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
