#!/usr/bin/env bash
# Sign-off of every configuration
# Usage: scripts/signoff_all.sh MAIN_CONFIG [OTHER_CONFIG ...]
set -uo pipefail
main=$1
shift
mkdir -p build/logs

# Run one configuration, timed
run_config() {
	local config=$1 cores=$2 name
	name=$(basename "$config" .toml)
	rm -f "build/logs/signoff-$name".*
	echo "== signoff run $config: started on $cores cores"
	local TIMEFORMAT="$name: %R s wall, %U s user, %S s system"
	{ time signoff run "$config" -j "$cores" >"build/logs/signoff-$name.log" 2>&1; } 2>"build/logs/signoff-$name.time"
	echo "$?" >"build/logs/signoff-$name.status"
	echo "== signoff run $config: finished"
}

# Run the main configuration on every core and the others in turn beside it
# Its fault phase leaves most cores idle, and the drawn blocks' runs are short.
run_config "$main" "$(nproc)" &
for config in "$@"; do
	run_config "$config" 2
done
wait

# Print each log and judge its verdict
status=0
for config in "$main" "$@"; do
	name=$(basename "$config" .toml)
	echo "== signoff run $config"
	cat "build/logs/signoff-$name.log"
	if ! tail -n 1 "build/logs/signoff-$name.log" | grep -q '^SIGNOFF \(PASS\|OPEN\)'; then
		echo "== $config: no SIGNOFF PASS or OPEN verdict"
		status=1
	fi
	[ "$(cat "build/logs/signoff-$name.status" 2>/dev/null)" = 0 ] || status=1
done

# Print the times of every configuration and of the main one's benches
echo "== run times"
cat build/logs/signoff-*.time
python3 -m measure.runtime "build/signoff/$(basename "$main" .toml)" || status=1
exit $status
