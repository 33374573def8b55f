#!/bin/sh
# Crossing runs
#
# Each block's shortest bench once at each crossing, one run folder a bench and
# crossing, three at a time, then doc/crossings.md from the run folders.

set -u
CROSSINGS="ss_cold ff_hot_low ss_bcs ff_wcs"
SOURCES="circuits benches loiva layout"

# record the tree that runs
mkdir -p build
start=$(git rev-parse HEAD)
{
  echo "commit $start"
  git status --short $SOURCES | sed 's/^/status /'
} > build/run_cross_source.txt

# list the runs, longest benches first
{
  for bench in osc lock; do
    for crossing in $CROSSINGS; do echo "crossings/loiva.toml $bench $crossing"; done
  done
  for crossing in $CROSSINGS; do echo "crossings/core.toml cover $crossing"; done
  for bench in sampler_timing buf; do
    for crossing in $CROSSINGS; do echo "crossings/loiva.toml $bench $crossing"; done
  done
} | xargs -P 3 -L 1 sh -c '
  echo "start $1 at $2"
  signoff sim "$0" "$1" --corner "$2" -j 1 --out "build/run_cross_$1_$2" > "build/run_cross_$1_$2.log" 2>&1
  echo "exit $?" >> "build/run_cross_$1_$2.log"
  echo "done $1 at $2"
'

# record what moved under the runs
{
  echo "end $(git rev-parse HEAD)"
  git diff --name-only "$start" -- $SOURCES | sed 's/^/changed /'
} >> build/run_cross_source.txt

# write the report
python3 crossings/report.py --source build/run_cross_source.txt --crossings $CROSSINGS \
  --benches osc lock sampler_timing buf cover --out doc/crossings.md build
