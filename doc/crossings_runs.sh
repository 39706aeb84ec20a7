#!/usr/bin/env bash
# Crossed-corner runs of the timing blocks for the note Timing block. Run
# from the project's root after make, outside CI.
set -euo pipefail

out=build/crossings
cores=${CORES:-6}
mkdir -p "$out"

# ss_fastrc and ff_slowrc come from signoff/crossings.toml
for name in sram16x4 sram16x16; do
    config=signoff/$name.toml

    # At fast devices the RBL may stay above 10% of VDD, so timing_lag finds
    # no X lag there and signoff sim exits non-zero. The other runs stand.
    for corner in ss_cold ss_fastrc ff_hot ff_slowrc; do
        signoff sim "$config" timing_compare timing_lag --corner "$corner" \
            --at vdd=1.08,1.32 --at temp=-40,125 --samples 0 -j "$cores" \
            --out "$out/$name/$corner" > "$out/$name.$corner.txt" ||
            echo "$name $corner: a run failed, see $out/$name.$corner.txt"
    done

    # X lag with its mismatch samples at every slow crossing
    for corner in ss_cold ss_fastrc; do
        signoff sim "$config" timing_lag --corner "$corner" \
            --at vdd=1.08,1.32 --at temp=-40,125 --samples 10 -j "$cores" \
            --out "$out/$name/$corner.samples" > "$out/$name.$corner.samples.txt" ||
            echo "$name $corner: a sampled run failed, see $out/$name.$corner.samples.txt"
    done
done
