PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := clock_buffer sky130_fd_sc_hd__dlxtp_1
CORNERS := sensor_sleep tt_025C_1v80
ANCHORS := sky130_fd_sc_hd__dlxtp_1
JOBS ?=
CONFIG := signoff/piqrit_sky130.toml

cell_args := $(foreach cell,$(CELLS),--cell $(cell))
corner_args := $(foreach corner,$(CORNERS),--corner $(corner))
job_args := $(if $(JOBS),--jobs $(JOBS))

.PHONY: library test unit sample limits signoff report extract clean

$(BIN)/piqrit: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

extract:
	signoff extract $(CONFIG) $(ANCHORS)

library: $(BIN)/piqrit extract
	$(BIN)/piqrit characterize $(cell_args) $(corner_args) $(job_args)

unit: $(BIN)/piqrit extract
	$(BIN)/python -m pytest -q tests

sample: $(BIN)/piqrit extract
	$(BIN)/piqrit characterize $(cell_args) $(corner_args) $(job_args) --out build/liberty/sky130

limits: $(BIN)/piqrit sample
	$(BIN)/piqrit limits liberty/sky130 build/liberty/sky130

signoff:
	signoff run $(CONFIG)

report: $(BIN)/piqrit signoff
	$(BIN)/piqrit report --corner tt_025C_1v80

test: unit sample limits signoff

clean:
	rm -rf build
