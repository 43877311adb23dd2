PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := clock_buffer tg_latch keeper_latch storage_6t sky130_fd_sc_hd__dlxtp_1
CORNERS := sensor_sleep sensor_burst sensor_coldstart tt_025C_1v80 ss_n40C_1v28 ff_n40C_1v95
# the CI sample: every cell at sensor_sleep, and those of SAMPLE_CELLS at tt_025C_1v80 as well
SAMPLE_CELLS := clock_buffer sky130_fd_sc_hd__dlxtp_1
SAMPLE_CORNERS := sensor_sleep tt_025C_1v80
ANCHORS := sky130_fd_sc_hd__dlxtp_1
# anchors that miss their kit median at a shipped corner (signoff/pending); their libraries go to a tree of
# their own, which the kit configuration reads and the main configuration does not
LEFT_OUT := sky130_fd_sc_hd__dlxtp_1/ss_n40C_1v28
# shipped corners whose tables follow the older model set, where the anchors are also written on that set
OLDER_CORNERS := ff_n40C_1v95
JOBS ?=
CONFIG := signoff/piqrit_sky130.toml
KIT_CONFIG := signoff/piqrit_sky130_kit.toml
OLDER_CONFIG := signoff/piqrit_sky130_older.toml
DRIFT_CONFIG := signoff/piqrit_sky130_drift.toml
DRIFT_SPEC := corners/sky130_ss_drift.toml
DRIFT_CORNERS := ss_n40C_1v76 ss_n40C_1v60 ss_n40C_1v44 ss_n40C_1v40 ss_n40C_1v35 ss_n40C_1v28
SHIPPED := tt_025C_1v80 ss_n40C_1v28 ff_n40C_1v95

cell_args := $(foreach cell,$(CELLS),--cell $(cell))
corner_args := $(foreach corner,$(CORNERS),--corner $(corner))
sample_args := $(foreach cell,$(SAMPLE_CELLS),--cell $(cell)) $(foreach corner,$(SAMPLE_CORNERS),--corner $(corner))
sample_sleep_args := $(foreach cell,$(filter-out $(SAMPLE_CELLS),$(CELLS)),--cell $(cell)) --corner sensor_sleep
older_args := $(foreach cell,$(ANCHORS),--cell $(cell)) $(foreach corner,$(OLDER_CORNERS),--corner $(corner)) \
	--models older
job_args := $(if $(JOBS),--jobs $(JOBS))
drift_args := --spec $(DRIFT_SPEC) --cell sky130_fd_sc_hd__dlxtp_1 $(foreach corner,$(DRIFT_CORNERS),--corner $(corner))

.PHONY: library test unit sample limits signoff older kit replay report corners drift bench extract clean

$(BIN)/piqrit: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

extract:
	signoff extract $(CONFIG) $(ANCHORS)

library: $(BIN)/piqrit extract
	$(BIN)/piqrit characterize $(cell_args) $(corner_args) $(job_args)
	for entry in $(LEFT_OUT); do \
		cell=$${entry%/*}; corner=$${entry#*/}; \
		mkdir -p liberty/left_out/sky130/$$corner && \
		mv liberty/sky130/$$corner/$$cell.lib liberty/left_out/sky130/$$corner/ || exit 1; \
	done
	$(BIN)/piqrit characterize $(older_args) $(job_args) --out liberty/older/sky130

unit: $(BIN)/piqrit extract
	$(BIN)/python -m pytest -q tests

sample: $(BIN)/piqrit extract
	$(BIN)/piqrit characterize $(sample_args) $(job_args) --out build/liberty/sky130
	$(BIN)/piqrit characterize $(sample_sleep_args) $(job_args) --out build/liberty/sky130

limits: $(BIN)/piqrit sample
	$(BIN)/piqrit limits liberty/sky130 liberty/left_out/sky130 liberty/older/sky130 build/liberty/sky130

signoff:
	signoff run $(CONFIG)

# the anchors' older-set libraries rebuilt as a sample, for the rebuilt check of the older configuration
older: $(BIN)/piqrit extract
	$(BIN)/piqrit characterize $(older_args) $(job_args) --out build/older/liberty/sky130

# signoff's verdict on these runs fails by measurement where a median passes its own bound but not signoff's
# 10 % (ff_n40C_1v95) or where an anchor is left out, so exit 1 is let through; piqrit anchors reads their
# report.json and CSVs and fails on anything but measured medians within their bounds
kit: $(BIN)/piqrit older
	signoff run $(KIT_CONFIG) --only reference || test $$? -eq 1
	signoff run $(OLDER_CONFIG) --only reference,rebuilt || test $$? -eq 1
	$(BIN)/piqrit anchors

replay: $(BIN)/piqrit extract
	$(BIN)/piqrit replay --models older $(job_args) liberty/older/sky130/*/*.lib

corners: $(BIN)/piqrit
	$(BIN)/piqrit corners

report: $(BIN)/piqrit kit
	status=0; for corner in $(SHIPPED); do $(BIN)/piqrit report --corner $$corner || status=1; done; exit $$status

# a study of the kit's ss_n40C tables, not a gate: signoff fails (exit 1) where a median lies past 10 %, so
# only that exit is let through; piqrit drift fails on any missing or garbled input
drift: $(BIN)/piqrit extract
	$(BIN)/piqrit characterize $(drift_args) --models combined $(job_args) --out build/drift/combined/liberty/sky130
	$(BIN)/piqrit characterize $(drift_args) --models older $(job_args) --out build/drift/older/liberty/sky130
	signoff run $(DRIFT_CONFIG) --only reference || test $$? -eq 1
	signoff run $(DRIFT_CONFIG) --only reference -D set=older || test $$? -eq 1
	$(BIN)/piqrit drift

# a benchmark, not a test: dlxtp_1 at sensor_sleep under the corner step and the edge step
bench: $(BIN)/piqrit extract
	$(BIN)/python scripts/step_bench.py $(job_args)

test: unit sample limits signoff kit replay

clean:
	rm -rf build
