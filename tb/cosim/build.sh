#!/bin/sh
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/cosim
iverilog -g2012 -s trim_ctrl_cosim -o build/cosim/trim_ctrl_cosim.vvp \
  tb/cosim/trim_ctrl_cosim.v rtl/trim_ctrl.sv
iverilog -g2012 -s trim_ctrl_replay -o build/cosim/trim_ctrl_replay.vvp \
  tb/cosim/trim_ctrl_replay.v tb/cosim/trim_ctrl_cosim.v rtl/trim_ctrl.sv
