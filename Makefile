PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all logic test test-units test-logic signoff conversion

all: logic

build/logic/sequencer.vvp: logic/sequencer.sv
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/sequencer.vvp logic/sequencer.sv

logic: build/logic/sequencer.vvp

test-units: model
	$(PYTHON) -m pytest -q tests

test-logic: logic
	tests/logic/run.sh

# the configurations run side by side, each into its own log, which is printed whole afterwards
signoff: logic layout model
	@mkdir -p build/signoff_logs; \
	pids=""; names=""; \
	for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff_logs/$$name.log 2>&1 & \
		pids="$$pids $$!"; names="$$names $$name"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $$names; do echo "== signoff run signoff/$$name.toml"; cat build/signoff_logs/$$name.log; done; \
	exit $$status

test: test-units test-logic signoff

conversion: logic
	signoff sim signoff/halfcyclechopadc.toml conv_selftest --corner tt

.PHONY: crossings
crossings: logic layout
	signoff sim crossings/crossings.toml bias_start ota1_loop ota2_loop clockgen_check comparator_check \
		int1_step digital_check powerdown -j 2 --out build/crossings

.PHONY: layout layout-png
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/ota1.py build/layout/ota1.gds
	$(PYTHON_EXE) layout/int1_sc.py build/layout/int1_sc.gds

layout-png: layout
	$(PYTHON_EXE) tools/render_layout.py build/layout/int1_sc.gds build/layout/ota1.gds doc/int1_layout.png

.PHONY: window
window: logic
	$(PYTHON) tools/window.py benches/conv_selftest.sp build/window --cores 2

.PHONY: flow
flow:
	sh flow/run.sh

.PHONY: chop-residue
chop-residue: logic layout
	signoff sim long/chop_residue.toml conv_full --corner tt --samples 2 -j 3 --out build/chop_residue

.PHONY: model
MODEL_SOURCES := model/model_pkg.sv model/int1.sv model/int2.sv logic/sequencer.sv
VERILATOR_FLAGS := --cc --exe --build --timing -O2 -Wno-fatal -Wno-lint -Wno-style -j 3

build/model/adc_model: $(MODEL_SOURCES) model/adc_model.sv model/main.cpp
	mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --top-module adc_model -Mdir build/model/adc_model.obj \
		-CFLAGS '-DVTOP=Vadc_model -DVTOP_HEADER=\"Vadc_model.h\"' \
		$(MODEL_SOURCES) model/adc_model.sv model/main.cpp -o adc_model
	cp build/model/adc_model.obj/adc_model $@

build/model/int1_replay: model/model_pkg.sv model/int1.sv model/int1_replay.sv model/main.cpp
	mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --top-module int1_replay -Mdir build/model/int1_replay.obj \
		-CFLAGS '-DVTOP=Vint1_replay -DVTOP_HEADER=\"Vint1_replay.h\"' \
		model/model_pkg.sv model/int1.sv model/int1_replay.sv model/main.cpp -o int1_replay
	cp build/model/int1_replay.obj/int1_replay $@

model: build/model/adc_model build/model/int1_replay

.PHONY: sndr-sweep
sndr-sweep: layout model
	signoff sim long/sndr_sweep.toml model_sweep --corner tt --out build/sndr_sweep

# model parameters of the logic testbench, from a typical-corner run of the model bench
.PHONY: logic-params
logic-params: layout model
	signoff sim signoff/halfcyclechopadc.toml model_sndr --corner tt --out build/logic_params
	{ echo "# written by model/params.py in a signoff sim run of model_sndr at tt (make logic-params); the logic testbench's model parameters"; \
	  cat build/logic_params/spec/model_sndr/tt/params.txt; } > tests/cases/model_params_tt.txt

# datasheet curves, drawn with a python that has matplotlib
PLOT_PYTHON ?= python3
PLOT_LABEL ?= tt

.PHONY: datasheet-plots
datasheet-plots: logic layout model sndr-sweep
	signoff sim signoff/halfcyclechopadc.toml model_sndr wakeup --corner tt --out build/datasheet
	signoff sim signoff/halfcyclechopadc.toml model_offset --corner tt --samples 12 -j 4 --out build/datasheet_offset
	$(PLOT_PYTHON) tools/datasheet_plots.py --label "$(PLOT_LABEL)" --out doc \
		--spectrum build/datasheet/spec/model_sndr/tt/tone.words \
		--sweep build/sndr_sweep/spec/model_sweep/tt/command.log \
		--offsets build/datasheet_offset/spec/values.csv \
		--wakeup build/datasheet/spec/wakeup/tt/wake.txt --enable-us 2.2
