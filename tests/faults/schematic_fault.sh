#!/usr/bin/env bash
# Applies a planted patch to a copy and runs one row of the track bench on the copy's schematic.
# Usage: schematic_fault.sh PATCH ROW CORNER TEMP VDD; exits 0 only when the row is missed.
set -euo pipefail
patch_file=$1 row=$2 corner=$3 temp=$4 vdd=$5
root=$(pwd)
name=$(basename "$patch_file" .patch)
copy=$root/build/fault_copy/$name
logs=$root/build/schematic_faults

# COPY
rm -rf "$copy"
mkdir -p "$copy/build" "$logs"
trap 'rm -rf "$copy"' EXIT
git ls-files -z | rsync -a --files-from=- --from0 ./ "$copy/"
ln -s "$root/build/gmid" "$copy/build/gmid"
patch -p1 -s -d "$copy" < "$patch_file"

# BUILD AND RUN
cd "$copy"
CARGO_TARGET_DIR=$copy/target make -s views > "$logs/$name.views.log" 2>&1 || { echo "schematic fault $name: make views failed"; exit 2; }
signoff sim signoff/magpie.toml track --schematic --samples 0 --corner "$corner" --at temp="$temp" --at vdd="$vdd" \
    > "$logs/$name.log" 2>&1 || true
line=$(grep -E "^row $row, " "$logs/$name.log" || true)
echo "schematic fault $name: ${line:-no row $row in the run}"
case "$line" in
    "row $row, missed"*) exit 0 ;;
    "row $row, met"*) exit 1 ;;
    *) exit 2 ;;
esac
