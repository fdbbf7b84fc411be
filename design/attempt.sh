#!/usr/bin/env bash
# Design attempt run
# Usage: design/attempt.sh design/attempts/NAME.patch BENCH CORNER
#        design/attempt.sh none BENCH CORNER     (the built design, record under runs/attempts/built)
set -euo pipefail

patch_file=$1
bench=$2
corner=$3
root=$(cd "$(dirname "$0")/.." && pwd)
commit=$(git -C "$root" rev-parse HEAD)
if [ "$patch_file" = none ]; then
  name=built
else
  name=$(basename "$patch_file" .patch)
  patch_path=$(realpath --relative-to="$root" "$patch_file")
fi
copy=$root/build/attempts/${name}_${bench}_${corner}
record=$root/runs/attempts/$name
log=$record/${bench}_${corner}.log

# refuse a patch that differs from the commit, since the record names the commit
# The copy is taken from the commit, not the working tree, for the same reason.
if [ "$name" != built ] && ! git -C "$root" diff --quiet HEAD -- "$patch_path"; then
  echo "== $name: $patch_path differs from commit $commit; commit it first" >&2
  exit 2
fi
if [ "$name" != built ] && ! git -C "$root" cat-file -e "HEAD:$patch_path" 2>/dev/null; then
  echo "== $name: $patch_path is not in commit $commit; commit it first" >&2
  exit 2
fi

# copy the committed project and apply the change
echo "== $name: copying commit $commit to $copy"
rm -rf "$copy"
mkdir -p "$copy" "$record"
git -C "$root" archive HEAD | tar -x -C "$copy"
if [ "$name" != built ]; then
  (cd "$copy" && patch -p1 --quiet < "$patch_path")
fi

# draw the core and run the bench
# The kit's PCell library writes its preprocessed modules under a fixed name in
# the temporary folder and deletes them after use, so each copy gets its own to
# let two attempts draw at once.
echo "== $name: $bench at $corner"
cd "$copy"
mkdir -p tmp
TMPDIR=$copy/tmp make --quiet layout
command="signoff sim signoff/lna.toml $bench --corner $corner --samples 0 --out build/run"
{
  echo "commit $commit"
  echo "patch ${patch_path:-none}"
  echo "command $command"
  echo
} > "$log"
status=0
$command >> "$log" 2>&1 || status=$?

# keep the printed figures as the record
cat "$log"
echo "== $name: $bench at $corner exit $status, record in runs/attempts/$name/${bench}_${corner}.log"
exit "$status"
