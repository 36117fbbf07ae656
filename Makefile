# ISSEL-VDC build, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
CORNER_CELLS := vdc_refdiv
CORNERS := tt slow fast
LIMITS := signoff/vdc.limits.toml
CORNER_NETLISTS := $(foreach corner,$(CORNERS),$(foreach cell,$(CORNER_CELLS),build/$(corner)/$(cell).sp))
CORE_NETLISTS := $(foreach corner,$(CORNERS),build/$(corner)/vdc_core.sp)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build layout png models function test signoff check clean crossings sweeps plots

all: build

build: build/vdc_ctrl.sp $(CORNER_NETLISTS) $(CORE_NETLISTS)

# the drawn core: Magic writes the device cells beside it, so it runs in its own folder
layout: build/layout/vdc_core.gds

build/layout/vdc_core.gds: layout/vdc_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/vdc_core.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: no $@ written"; exit 1; }

build/extracted/vdc_core.spice: build/layout/vdc_core.gds ip/vdc_core.sp signoff/vdc_core.toml
	signoff extract signoff/vdc_core.toml vdc_core

# per-corner core netlists from the extraction, res_xhigh_po restamped for each corner
$(CORE_NETLISTS) &: build/extracted/vdc_core.spice scripts/xhigh_repair.py $(LIMITS)
	$(PYTHON) scripts/xhigh_repair.py corners --limits $(LIMITS) --source-dir build/extracted --extension .spice vdc_core

png: build/layout/vdc_core.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/vdc_core.gds -rd png=doc/vdc_core_layout.png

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
	signoff run signoff/vdc_core.toml
	signoff run signoff/vdc.toml

# range crossings, outside CI: each block's shortest bench once at each crossing corner
# Two lanes run side by side, one ngspice each, and every run has its own folder.
CROSSINGS := benches/crossings/crossings.toml
CROSSING_CORNERS := ff_3v0_hot ss_5v5_cold ss_3v0_hot ss_rclow_cold ff_rchigh_hot
CROSSING_LANE_A := function drift line loop atest atest_loop second_state
CROSSING_LANE_B := op_vs_tran load_step startup enable op modes en_fall

crossings: build
	$(PYTHON) scripts/xhigh_repair.py corners --limits $(CROSSINGS) $(CORNER_CELLS)
	$(PYTHON) scripts/xhigh_repair.py corners --limits $(CROSSINGS) --source-dir build/extracted --extension .spice vdc_core
	mkdir -p build/crossings
	for lane in "$(CROSSING_LANE_A)" "$(CROSSING_LANE_B)"; do \
		( for bench in $$lane; do for corner in $(CROSSING_CORNERS); do \
			signoff sim $(CROSSINGS) $$bench --corner $$corner -j 1 --out build/crossings/$$bench.$$corner \
				> build/crossings/$$bench.$$corner.log 2>&1; \
			echo "$$bench $$corner: exit $$?"; \
		done; done ) & \
	done; wait
	grep -h "^row " build/crossings/*.log | sort > build/crossings/rows.txt

# sweeps longer than CI allows, for the datasheet (doc/sweeps.md), two lanes of one ngspice each
SWEEPS := benches/sweeps/sweeps.toml
SWEEP_LANE_A := "load_edges tt tedge=1n,10n,100n,1u" "load_edges slow,fast tedge=100n,1u" \
	"load_edges tt tedge=100n cextra=200p,400p,800p,1.6n" "load_edges tt,fast tedge=1u istep=1m,2m" \
	"line_full tt,slow,fast vdd=3.0 vstep=2.5 iload=0,0.005"
SWEEP_LANE_B := "noise tt,slow,fast" "ramps tt,slow,fast tramp=100u,1m" "temp_fine tt,slow,fast"

sweeps: build
	mkdir -p build/sweeps
	for lane in 'A' 'B'; do \
		if [ $$lane = A ]; then set -- $(SWEEP_LANE_A); else set -- $(SWEEP_LANE_B); fi; \
		( for job in "$$@"; do \
			set -- $$job; bench=$$1; corners=$$2; shift 2; \
			out=build/sweeps/$$bench.$$(echo $$corners "$$@" | tr ' ,=' '._-'); \
			signoff sim $(SWEEPS) $$bench --corner $$corners $${@/#/--at } -j 1 --out $$out > $$out.log 2>&1; \
			echo "$$bench $$corners $$*: exit $$?"; \
		done ) & \
	done; wait

# the datasheet's curves from a sign-off run (RUN) and a sweeps run (SWEEP_RUN)
RUN ?= build/signoff/vdc
plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) --sweeps build/sweeps/temp_fine.tt_slow_fast

# what CI runs
check: test signoff

clean:
	rm -rf build
