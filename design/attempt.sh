#!/usr/bin/env bash
# Design attempt run
# Usage: design/attempt.sh design/attempts/NAME.patch BENCH CORNER
set -euo pipefail

patch_file=$1
bench=$2
corner=$3
root=$(cd "$(dirname "$0")/.." && pwd)
patch_path=$(realpath "$patch_file")
name=$(basename "$patch_file" .patch)
copy=$root/build/attempts/${name}_${bench}_${corner}
record=$root/runs/attempts/$name

# copy the committed project and apply the change
echo "== $name: copying the project to $copy"
rm -rf "$copy"
mkdir -p "$copy" "$record"
(cd "$root" && git ls-files -z | xargs -0 cp --parents -t "$copy")
(cd "$copy" && patch -p1 --quiet < "$patch_path")

# draw the core and run the bench
echo "== $name: $bench at $corner"
cd "$copy"
make --quiet layout
status=0
signoff sim signoff/lna.toml "$bench" --corner "$corner" --samples 0 --out build/run \
  > "$record/${bench}_${corner}.log" 2>&1 || status=$?

# keep the printed figures as the record
cat "$record/${bench}_${corner}.log"
echo "== $name: $bench at $corner exit $status, record in runs/attempts/$name/${bench}_${corner}.log"
exit "$status"
