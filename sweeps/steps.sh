#!/usr/bin/env bash
# Time-step study
# Usage: sweeps/steps.sh CONFIG LIST OUT JOBS
set -uo pipefail
config=$1 list=$2 out=$3 jobs=$4
mkdir -p "$out"
rm -f "$out"/*.log "$out/summary.txt"

# Run one bench at one corner and largest step, timed
run_one() {
	local config=$1 out=$2 bench=$3 corner=$4 step=$5
	shift 5
	local name="${bench}_${corner}_${step}"
	echo "== $name: started"
	local TIMEFORMAT="time: %R s wall, %U s user"
	# shellcheck disable=SC2086
	if { time signoff sim "$config" "$bench" --corner "$corner" --at "max_step=$step" "$@" \
		--out "$out/$name" -j 1 >"$out/$name.log" 2>&1; } 2>>"$out/$name.log"; then
		echo "== $name: done"
	else
		echo "== $name: FAILED, see $out/$name.log"
		echo "FAILED" >>"$out/$name.log"
	fi
}
export -f run_one

# List every run, one a line
runs=$(grep -v '^#' "$list" | while read -r line; do
	[ -n "$line" ] || continue
	read -r -a head <<<"${line%%:*}"
	for step in ${line#*:}; do echo "$step ${head[*]}"; done
done)

echo "$runs" | xargs -P "$jobs" -L 1 bash -c 'step=$1 bench=$2 corner=$3; shift 3; run_one "'"$config"'" "'"$out"'" "$bench" "$corner" "$step" "$@"' _

# Collect figures, data rows and times
echo "$runs" | while read -r step bench corner _; do
	name="${bench}_${corner}_${step}"
	echo "== $name"
	grep -v '^row \|^Not a sign-off' "$out/$name.log"
	grep -h "Data Rows" "$out/$name"/spec/*/*/run.log 2>/dev/null
done >"$out/summary.txt"
cat "$out/summary.txt"
! grep -q "FAILED\|Traceback" "$out/summary.txt"
