#!/bin/sh
set -e
cd "$(dirname "$0")/../.."
tb/cosim/build.sh

osdi=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi
for run in demo_track demo_resume; do
  mkdir -p build/cosim/$run
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $osdi/$model.osdi"; done
  } > build/cosim/$run/.spiceinit
done

run_deck() {
  start=$(date +%s)
  (cd build/cosim/$1 && ngspice -b ../../../tb/cosim/demo.sp > demo.log 2>&1)
  echo "$1: $(($(date +%s) - start)) s"
  tr '\r' '\n' < build/cosim/$1/demo.log | sed 's/^ *Reference value.*//' \
    | grep -a -E "state loaded|^[a-z0-9_]+ += |too small|aborted" || true
}

# TRACK AT CODE 5
cp tb/cosim/demo_state.in build/cosim/demo_track/ctrl_state.in
run_deck demo_track

# RESUME IN THE LAST 20 US OF HEAT
sed -e 's/^phase .*/phase 4/' -e 's/^count .*/count 19/' \
  build/cosim/demo_track/ctrl_state.out > build/cosim/demo_resume/ctrl_state.in
run_deck demo_resume
