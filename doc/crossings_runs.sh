#!/usr/bin/env bash
# Crossed-corner runs of the timing blocks for the note Timing block. Run
# from the project's root after make, outside CI.
set -euo pipefail

out=build/crossings
cores=${CORES:-6}
mkdir -p "$out"

for name in sram16x4 sram16x16; do
    # The specification's corners hold slow devices with slow passives and
    # fast devices with fast passives, so the other two pairs get corners of
    # their own in a study configuration.
    cat > "$out/$name.toml" <<EOF
include = "signoff/$name.toml"
name = "$name"

[[corner]]
name = "ss_fastrc"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_slowrc"
process = "ff"
vdd = 1.32
temp = 125
res = "wcs"
cap = "wcs"
EOF

    for corner in ss_cold ss_fastrc ff_hot ff_slowrc; do
        signoff sim "$out/$name.toml" timing_compare timing_lag --corner "$corner" \
            --at vdd=1.08,1.32 --at temp=-40,125 --samples 0 -j "$cores" \
            --out "$out/$name/$corner" > "$out/$name.$corner.txt"
    done

    # X lag with its mismatch samples at every slow crossing
    for corner in ss_cold ss_fastrc; do
        signoff sim "$out/$name.toml" timing_lag --corner "$corner" \
            --at vdd=1.08,1.32 --at temp=-40,125 --samples 10 -j "$cores" \
            --out "$out/$name/$corner.samples" > "$out/$name.$corner.samples.txt"
    done
done
