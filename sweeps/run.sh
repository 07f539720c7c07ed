#!/usr/bin/env bash
# Bench runs outside CI
# Usage: sweeps/run.sh CONFIG OUT JOBS "SIM OPTIONS" BENCH:CORNER ...
set -uo pipefail
config=$1 out=$2 jobs=$3 options=$4
shift 4
mkdir -p "$out"
rm -f "$out"/*.log "$out/summary.txt"

# Run one bench at one corner
run_one() {
	local config=$1 out=$2 options=$3 item=$4
	local bench=${item%%:*} corner=${item#*:}
	local name="${bench}_${corner}"
	echo "== $bench at $corner: started"
	# shellcheck disable=SC2086
	if signoff sim "$config" "$bench" --corner "$corner" $options --out "$out/$name" -j 1 >"$out/$name.log" 2>&1; then
		echo "== $bench at $corner: done"
	else
		echo "== $bench at $corner: FAILED, see $out/$name.log"
	fi
}
export -f run_one

printf '%s\n' "$@" | xargs -P "$jobs" -I{} bash -c 'run_one "$@"' _ "$config" "$out" "$options" {}

# Collect what each run printed
for item in "$@"; do
	name="${item%%:*}_${item#*:}"
	echo "== $name"
	cat "$out/$name.log"
done >"$out/summary.txt"
cat "$out/summary.txt"

# Fail when a run failed or a row was missed
# With ROWS_MAY_MISS=1 a missed row is a result, and only a run that failed stops the target.
if [ "${ROWS_MAY_MISS:-0}" = 1 ]; then
	! grep -q "FAILED\|Traceback" "$out/summary.txt"
else
	! grep -q "FAILED\|^row .*missed\|Traceback" "$out/summary.txt"
fi
