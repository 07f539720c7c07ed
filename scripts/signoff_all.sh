#!/usr/bin/env bash
# Sign-off of every configuration
# Usage: scripts/signoff_all.sh LARGE_CONFIG ... -- OTHER_CONFIG ...
set -uo pipefail
large=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
	large+=("$1")
	shift
done
[ $# -gt 0 ] && shift
others=("$@")
if [ ${#large[@]} -eq 0 ]; then
	echo "usage: scripts/signoff_all.sh LARGE_CONFIG ... -- OTHER_CONFIG ..." >&2
	exit 2
fi
mkdir -p build/logs

# Run one configuration, timed, at a given niceness
run_config() {
	local config=$1 cores=$2 niceness=${3:-0} name
	name=$(basename "$config" .toml)
	rm -f "build/logs/signoff-$name".*
	echo "== signoff run $config: started on $cores cores at niceness $niceness"
	local TIMEFORMAT="$name: %R s wall, %U s user, %S s system"
	{ time nice -n "$niceness" signoff run "$config" -j "$cores" >"build/logs/signoff-$name.log" 2>&1; } 2>"build/logs/signoff-$name.time"
	echo "$?" >"build/logs/signoff-$name.status"
	echo "== signoff run $config: finished"
}

# Run the large configurations side by side, each offered every core, and the others in turn beside them
# The first one runs at normal priority and the later ones niced, so that they fill the cores
# that its slow last runs and its fault phase leave idle instead of slowing its runs.
niceness=0
for config in "${large[@]}"; do
	run_config "$config" "$(nproc)" "$niceness" &
	niceness=10
done
for config in "${others[@]}"; do
	run_config "$config" 2
done
wait

# Print each log and judge its verdict
status=0
for config in "${large[@]}" "${others[@]}"; do
	name=$(basename "$config" .toml)
	echo "== signoff run $config"
	cat "build/logs/signoff-$name.log"
	if ! tail -n 1 "build/logs/signoff-$name.log" | grep -q '^SIGNOFF \(PASS\|OPEN\)'; then
		echo "== $config: no SIGNOFF PASS or OPEN verdict"
		status=1
	fi
	[ "$(cat "build/logs/signoff-$name.status" 2>/dev/null)" = 0 ] || status=1
done

# Print the times of every configuration and of the large ones' benches
echo "== run times"
cat build/logs/signoff-*.time
for config in "${large[@]}"; do
	echo "== bench times of $config"
	python3 -m measure.runtime "build/signoff/$(basename "$config" .toml)" || status=1
done
exit $status
