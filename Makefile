CONFIG := signoff/kelvin_crest.toml
# signoff counts a command bench as one job, but a search runs up to three ngspice chains (two steps and the
# test-mode chain), so the macro's run takes fewer jobs than the machine has cores
JOBS ?= 6

.PHONY: all controller smoke pytest search signoff test clean

all: controller

controller: build/cosim/trim_ctrl_cosim.vvp

build/cosim/trim_ctrl_cosim.vvp: rtl/trim_ctrl.sv tb/cosim/trim_ctrl_cosim.v tb/cosim/trim_ctrl_replay.v tb/cosim/build.sh
	tb/cosim/build.sh

build/smoke.vvp: rtl/trim_ctrl.sv tb/trim_ctrl_smoke_tb.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

smoke: build/smoke.vvp
	vvp -n $<

pytest:
	python3 -m pytest -q tests

# closed-loop self-trim at the typical corner, prints the landed and reference codes
search: controller extracted
	signoff sim $(CONFIG) search --corner tt

# every configuration in signoff/, the drawn core beside the macro on two jobs; the logs are printed one after the
# other
CORE_JOBS ?= 2
signoff: controller layout extracted
	mkdir -p build
	signoff run signoff/bgr_core.toml -j $(CORE_JOBS) > build/signoff_bgr_core.log 2>&1 & core=$$!; \
	  signoff run $(CONFIG) -j $(JOBS) > build/signoff_macro.log 2>&1; macro=$$?; \
	  wait $$core; core=$$?; cat build/signoff_bgr_core.log build/signoff_macro.log; \
	  test $$core -eq 0 && test $$macro -eq 0

test: pytest smoke signoff

# bgr_core drawn by Magic from the kit's cells; EXTBlock is added over the rppd strips afterwards
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/bgr_core.gds

build/layout/bgr_core.gds: layout/bgr_core.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@ build/layout/bgr_core.magic.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/bgr_core.tcl < /dev/null > build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/bgr_core.magic.gds $@

# The core's extracted netlist as the configurations simulate it: Magic's extraction with each resistor body
# folded onto its strip, the npn units' selft as in the schematic and the shorted dummies left out
.PHONY: extracted
extracted: build/layout/bgr_core_sim.spice

build/layout/bgr_core_sim.spice: build/layout/bgr_core.gds layout/extracted.py analog/bgr_core.spice analog/trim_ladder.spice
	signoff extract signoff/bgr_core.toml bgr_core -D core_netlist= --to build/layout/magic --out build/layout/extract
	python3 layout/extracted.py build/layout/magic/bgr_core.spice analog/bgr_core.spice $@

# Each block's shortest bench at the crossings of the specification's ranges, run once outside CI. A bench that
# fails there is kept in the summary, which doc/crossings.md quotes.
CROSSINGS := ss_cold_high ff_hot_low ff_cold_high ss_bcs ff_wcs
CROSSING_BENCHES := stability startup psrr idle noise detector_isothermal heater heater_loop mux_loop por_release level_shift
.PHONY: crossings
crossings: controller layout extracted
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim crossings/kelvin_crest_crossings.toml $$0 --corner $$1 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1 || echo "$$0 $$1: exit $$?" >> build/crossings/failed.txt'
	cat build/crossings/*.log | grep -E "^(row|[a-z_]+ [a-z_]+: )" > build/crossings/summary.txt || true
	cat build/crossings/summary.txt
	cat build/crossings/failed.txt 2>/dev/null || true

# the real-number model over 200 mismatch samples at each corner, outside CI until its CPU time fits the budget
.PHONY: model
model: extracted
	mkdir -p build
	for corner in tt ss_cold ff_hot; do \
	  signoff sim model/kelvin_crest_model.toml model --corner $$corner --samples 200 -j $(JOBS) \
	    --out build/model_$$corner > build/model_$$corner.log 2>&1 || exit 1; \
	  grep -E "^row" build/model_$$corner.log; \
	done

clean:
	rm -rf build spec
