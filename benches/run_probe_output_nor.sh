#!/bin/sh
# Gap of the output NOR at 0.45 V and at VDD/2, in ps, for a few sizes at the typical and slow
# corners, 3 GHz LO. One ngspice process at a time, one thread each, in its own run folder.
# The sizes are Wn and Wp of one device (the NOR has two of each, the PMOS in series).
set -eu
here="$(cd "$(dirname "$0")" && pwd)"
run="${1:-build/probe_output_nor}"
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
cd "$run"
printf '%-7s %-5s %-5s %9s %9s\n' corner wn wp gap045 gap060
for corner in mos_tt mos_ss; do
  for size in "0.35 1.19" "0.56 0.95" "0.56 1.19" "1.04 2.38" "1.12 2.38"; do
    set -- $size
    sed -e "s/CORNER/$corner/" -e "s/WN/$1/g" -e "s/WP/$2/g" -e "s/PERIOD/333p/" \
      "$here/probe_output_nor.cir" > deck.cir
    result="$(PDK=ihp-sg13g2 ngspice -b deck.cir 2>&1 | sed -n 's/^RESULT //p')"
    [ -n "$result" ] || { echo "probe: no result for $corner $1 $2" >&2; exit 1; }
    set -- $1 $2 $result
    printf '%-7s %-5s %-5s %9.1f %9.1f\n' "$corner" "$1" "$2" "$3" "$4"
  done
done
