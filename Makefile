# ISSEL-VDC build, tests and sign-off

PYTHON ?= python3
CORNER_CELLS := vdc_core vdc_refdiv
CORNERS := tt slow fast
LIMITS := signoff/vdc.limits.toml
CORNER_NETLISTS := $(foreach corner,$(CORNERS),$(foreach cell,$(CORNER_CELLS),build/$(corner)/$(cell).sp))

.PHONY: all build models function test signoff check clean

all: build

build: build/vdc_ctrl.sp $(CORNER_NETLISTS)

build/vdc_ctrl.sp: rtl/vdc_ctrl.sv scripts/synth_ctrl.sh
	bash scripts/synth_ctrl.sh

$(CORNER_NETLISTS) &: $(foreach cell,$(CORNER_CELLS),ip/$(cell).sp) scripts/xhigh_repair.py $(LIMITS)
	$(PYTHON) scripts/xhigh_repair.py corners --limits $(LIMITS) $(CORNER_CELLS)

# model headers for the block benches in benches/block
models:
	bash scripts/model_headers.sh build/models

benches/modes.sp: benches/modes.py
	$(PYTHON) benches/modes.py

# the main job: the whole macro at the typical corner
function: build
	signoff sim signoff/vdc.toml function --corner tt

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/vdc.toml

# what CI runs
check: test signoff

clean:
	rm -rf build
