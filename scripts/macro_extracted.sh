#!/usr/bin/env bash
set -uo pipefail

config=signoff/dorwell_sram.toml
out=build/macro_extracted
[ $# -gt 0 ] || set -- tt ss
mkdir -p "$out"

figure() {
    sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" 2>/dev/null | tail -1
}

rows=()
failed=0
TIMEFORMAT='%U %S'

for corner in "$@"; do
    # signoff sim empties its output folder, so every corner has its own
    run="$out/$corner"
    { time signoff sim "$config" macro --corner "$corner" --out "$run" > "$out/$corner.log" 2>&1; } 2> "$out/$corner.time"
    status=$?

    cells="$run/spec/macro/$corner/cells.spice"
    log="$run/spec/macro/$corner/run.log"

    # COLUMN AS EXTRACTED
    # A column from the schematic would pass the pattern too, so the run counts only when
    # the column that ngspice read came out of Magic with its wire capacitors.
    capacitors=$(awk '/^\.subckt column /{inside=1} inside && /^C/{count++} /^\.ends column/{inside=0} END{print count+0}' "$cells" 2>/dev/null)
    extracted=no
    if grep -q '^\* column, extracted by Magic' "$cells" 2>/dev/null && [ "${capacitors:-0}" -gt 0 ]; then
        extracted=yes
    fi

    # FIGURES
    bit_errors=$(figure bit_errors "$log")
    overlap=$(figure wl_pch_overlap_ps "$log")
    unselected=$(figure unselected_wl_mv "$log")
    cpu_min=$(awk 'NF == 2 {printf "%.1f", ($1 + $2) / 60}' "$out/$corner.time")

    verdict=pass
    if [ $status -ne 0 ] || [ $extracted = no ] || [ -z "$bit_errors" ] || [ -z "$overlap" ] || [ -z "$unselected" ]; then
        verdict=void
        failed=1
    elif [ "$bit_errors" != 0 ]; then
        verdict=fail
        failed=1
    fi

    row=$(printf '%-7s %-10s %-18s %-17s %-8s %-18s %s' "$corner" "${bit_errors:--}" "${overlap:--}" \
        "${unselected:--}" "${cpu_min:--}" "${capacitors:--}" "$verdict")
    rows+=("$row")
    echo "macro $corner: bit_errors = ${bit_errors:-none}, wl_pch_overlap_ps = ${overlap:-none}," \
        "unselected_wl_mv = ${unselected:-none}, column extracted: $extracted, CPU ${cpu_min:--} min ($verdict)"
done

# RESULT
{
    echo "Whole macro (signoff sim $config macro), all 16 columns extracted by Magic with their"
    echo "wire capacitors, decoder, well-bias generator and control logic from their schematics"
    echo
    printf '%-7s %-10s %-18s %-17s %-8s %-18s %s\n' corner bit_errors wl_pch_overlap_ps unselected_wl_mv cpu_min column_capacitors result
    printf '%s\n' "${rows[@]}"
} > "$out/result.txt"
echo "result in $out/result.txt"
exit $failed
