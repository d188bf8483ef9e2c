CONFIG := signoff/kelvin_crest.toml
JOBS ?= 8

.PHONY: all controller smoke pytest search signoff test clean

all: controller

controller: build/cosim/trim_ctrl_cosim.vvp

build/cosim/trim_ctrl_cosim.vvp: rtl/trim_ctrl.sv tb/cosim/trim_ctrl_cosim.v tb/cosim/build.sh
	tb/cosim/build.sh

build/smoke.vvp: rtl/trim_ctrl.sv tb/trim_ctrl_smoke_tb.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

smoke: build/smoke.vvp
	vvp -n $<

pytest:
	python3 -m pytest -q tests

# closed-loop self-trim at the typical corner, prints the landed and reference codes
search: controller
	signoff sim $(CONFIG) search --corner tt

signoff: controller
	signoff run $(CONFIG) -j $(JOBS)

test: pytest smoke signoff

clean:
	rm -rf build spec
