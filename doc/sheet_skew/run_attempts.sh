#!/bin/sh
# Sheet-skew attempts on copies of the committed product, trim bench at the locked corners and under skew
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
here="$root/doc/sheet_skew"
out="$root/build/skew"
kit="$PDK_ROOT/sky130A/libs.tech/combined/continuous"
attempts="${ATTEMPTS:-product iso_pw generic_pd}"
failed=""
mkdir -p "$out/junction_check"

# Study copies of the kit's p-diffusion and p-well resistors, generated from the kit. Their junctions
# drop the kit's rs of 900e-12 ohm, which ngspice divides by the junction area: the 1e10 S and more
# that results on a core node near 1 V loses microamps to rounding. The junctions carry picoamps, so
# rs has no other effect.
for pair in "sky130_fd_pr__res_generic_pd models_resistors" "sky130_fd_pr__res_iso_pw models_resistors" \
    "sky130_fd_pr__model__parasitic__diode_pd2nw models_diodes" \
    "sky130_fd_pr__model__parasitic__diode_pw2dn models_diodes"; do
    set -- $pair
    awk -v name="$1" '$1 == ".subckt" && $2 == name {on = 1} on {print} on && $1 == ".ends" {on = 0}' "$kit/$2.spice"
done | sed -e 's/sky130_fd_pr__model__parasitic__diode_/study_diode_/g' \
    -e 's/^\(\.subckt  *\|\.ends  *\)sky130_fd_pr__/\1study_/' -e '/^+ rs = /d' > "$out/study_devices.spice"

# current in and out of the kit devices and the copies
cd "$out/junction_check"
python3 -c "import sys; sys.path.insert(0, '$here'); import fit; print(fit.header())" > header.spice
cp "$out/study_devices.spice" "$here/junction_check.sp" .
ngspice -b junction_check.sp > junction_check.log 2>&1
grep -E '^s?p[dw]: ' junction_check.log

for attempt in $attempts; do
    echo "== $attempt"
    copy="$out/$attempt/tree"
    rm -rf "$copy"
    mkdir -p "$copy"
    (cd "$root" && git archive HEAD) | tar -x -C "$copy"
    cd "$copy"
    if [ "$attempt" != product ]; then
        patch -p1 --quiet < "$here/$attempt.patch"
        cp "$out/study_devices.spice" .
        for cell in cells/bgr_core.spice cells/trim_ladder.spice; do
            if grep -q ' study_res_' "$cell"; then
                printf '\n* kit devices with no junction rs, appended by run_attempts.sh\n' >> "$cell"
                cat study_devices.spice >> "$cell"
            fi
        done

        # the fit that sized the patch, rerun on the patched copy; it prints sizes and writes none
        case $attempt in
            iso_pw) share=0.09 ;;
            generic_pd) share=0.44 ;;
        esac
        if ! python3 "$here/fit.py" "$copy" "$attempt" "$share" > "$out/$attempt/fit.log" 2>&1; then
            failed="$failed $attempt(fit)"
        fi
        tail -n 25 "$out/$attempt/fit.log"
    fi

    # every trim row at its own corners: tt, ss_cold and ff_hot, and tt with each sheet skew.
    # signoff exits non-zero on a missed row; the next attempt still runs.
    if ! signoff sim signoff/ramflat.toml trim --schematic --samples 0 -j 2 --out "$out/$attempt/trim"; then
        failed="$failed $attempt"
    fi
done

if [ -n "$failed" ]; then
    echo "rows missed or runs failed in:$failed"
    exit 1
fi
