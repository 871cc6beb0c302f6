# sourceslew: `make` characterises the library, `make test` runs everything CI runs

PYTHON ?= python3
VENV ?= build/venv
BIN := $(VENV)/bin
WORKERS ?= $(shell nproc)

.PHONY: all lib venv test unit sample studies signoff guard reference clean

all: lib

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

lib: venv
	$(BIN)/sourceslew characterise --workers $(WORKERS) --report reports/characterise.txt

test: unit sample studies signoff guard

# the slow tests wait on ngspice, so they run one per core
unit: venv
	$(BIN)/python -m pytest -q -n $(WORKERS)

sample: venv
	$(BIN)/sourceslew characterise --replay lib/sample --sample-out build/lib/sample --build build/sample \
		--workers $(WORKERS) --report build/sample/report.txt

studies: venv
	$(BIN)/sourceslew study pincap --workers $(WORKERS)
	$(BIN)/sourceslew study limits --workers $(WORKERS)
	$(BIN)/sourceslew study otherload --workers $(WORKERS)
	$(BIN)/sourceslew study states --sample-dir build/lib/sample
	$(BIN)/sourceslew study mapping --sample-dir build/lib/sample --kit-corners tt_025C_1v80
	$(BIN)/sourceslew study dcalc
	$(BIN)/sourceslew study sdf
	$(BIN)/sourceslew study disable --sample-dir build/lib/sample --workers $(WORKERS)

signoff: venv
	signoff run signoff/sourceslew.toml
	$(BIN)/sourceslew study zload --workers $(WORKERS) --build build/sample
	$(BIN)/sourceslew reference --signoff build/signoff/sourceslew --out build/reference.txt

guard: venv
	$(BIN)/sourceslew guard signoff/pending

reference: venv
	$(BIN)/sourceslew reference --signoff build/signoff/sourceslew --out reports/reference.txt

clean:
	rm -rf build
