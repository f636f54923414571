#!/bin/sh
# One timed `signoff sim` run of a bench outside CI at one corner, in its own folder, then its
# figures appended to a record in runs/ by scripts/record_sim.py, with the run's label, wall and
# CPU minutes, the machine's load when it started, the command and the column's netlist
# (extracted or schematic, read from the run's cells.spice).
#   sh scripts/sim_record.sh BENCH CORNER OUT RECORD LABEL=VALUE [--at NAME=VALUE ...]
# OUT is emptied by signoff; its log goes to OUT.log. The figures are recorded whatever the
# verdict (a hang or lost data is a finding, printed as figures); a run that printed none stops
# here with an error and writes nothing. RECORD_STATS, if set, is passed to record_sim.py
# (e.g. "--stat flips:sum --stat snm_mv:min,mean"): one summary row for a multi-sample run.
# SIM_JOBS (default 1) is the cores the run's samples share, one ngspice thread each.
set -e
bench=$1 corner=$2 out=$3 record=$4 label=$5
shift 5
SIGNOFF=${SIGNOFF:-signoff}
PYTHON=${PYTHON:-python3}
mkdir -p "$(dirname "$out")"
jobs=${SIM_JOBS:-1}
cmd="signoff sim signoff/jarrow.toml $bench --corner $corner $* -j $jobs --out $out"
load=$(cut -d' ' -f1 /proc/loadavg)
echo "== $cmd"
status=0
/usr/bin/time -f "%e %U %S" -o "$out.time" \
  "$SIGNOFF" sim signoff/jarrow.toml "$bench" --corner "$corner" "$@" -j "$jobs" --out "$out" \
  > "$out.log" 2>&1 || status=$?
tail -3 "$out.log"
read -r wall user sys < "$out.time"
wall_min=$(awk -v s="$wall" 'BEGIN { printf "%.1f", s / 60 }')
cpu_min=$(awk -v u="$user" -v s="$sys" 'BEGIN { printf "%.1f", (u + s) / 60 }')
# shellcheck disable=SC2086
"$PYTHON" scripts/record_sim.py $RECORD_STATS "$bench" "$corner" "$out/spec" "$record" "$label" \
  "wall_min=$wall_min" "cpu_min=$cpu_min" "load1=$load" "sim_status=$status" \
  "command=$cmd" column=auto
