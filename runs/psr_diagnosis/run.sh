#!/bin/bash
# usage: run.sh NAME  -- runs the diagnostic deck in build/psr_diagnosis/NAME on one thread
# and prints its sidebands; the source run's spice folder gives the kit's init file
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root/build/psr_diagnosis/$1"
SPICE_USERINIT_DIR="$root/build/psr_fh0/spice" OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
python3 "$root/runs/psr_diagnosis/ana.py" "$root/build/psr_diagnosis/$1" | tee ana.txt
