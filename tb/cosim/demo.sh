#!/bin/sh
# First run starts in TRACK at code 5. The second resumes from the state
# that the first one left, moved to the last 20 us of HEAT.
set -e
cd "$(dirname "$0")/../.."
tb/cosim/build.sh

mkdir -p build/cosim/demo_track build/cosim/demo_resume
osdi=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi
for run in demo_track demo_resume; do
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $osdi/$model.osdi"; done
  } > build/cosim/$run/.spiceinit
done
cp tb/cosim/demo_state.in build/cosim/demo_track/ctrl_state.in
(cd build/cosim/demo_track && ngspice -b ../../../tb/cosim/demo.sp > demo.log 2>&1)

sed -e 's/^phase .*/phase 4/' -e 's/^count .*/count 19/' \
  build/cosim/demo_track/ctrl_state.out > build/cosim/demo_resume/ctrl_state.in
(cd build/cosim/demo_resume && ngspice -b ../../../tb/cosim/demo.sp > demo.log 2>&1)

grep -h -E "state loaded|^[a-z0-9_]+ += " build/cosim/demo_track/demo.log build/cosim/demo_resume/demo.log
