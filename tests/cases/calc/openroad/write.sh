#!/bin/sh
# hier.v and tied.v flattened by OpenROAD into hier_flat.v and tied_flat.v; PDK_ROOT names the
# folder that holds sky130A.
set -e
cd "$(dirname "$0")"
for design in hier tied; do
  SOURCESLEW_DESIGN=$design openroad -no_init -no_splash -exit write.tcl
done
