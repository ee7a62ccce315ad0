PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all logic test test-units test-logic signoff conversion

all: logic

build/logic/sequencer.vvp: logic/sequencer.sv
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/sequencer.vvp logic/sequencer.sv

logic: build/logic/sequencer.vvp

test-units:
	$(PYTHON) -m pytest -q tests

test-logic: logic
	tests/logic/run.sh

signoff: logic
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

test: test-units test-logic signoff

conversion: logic
	signoff sim signoff/halfcyclechopadc.toml conv_selftest --corner tt
