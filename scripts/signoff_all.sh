#!/usr/bin/env bash
# Sign-off of every configuration
# Usage: scripts/signoff_all.sh LARGE_CONFIG=CPU_SECONDS ... -- OTHER_CONFIG ...
set -uo pipefail
large=()
weights=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
	large+=("${1%%=*}")
	weights+=("${1#*=}")
	shift
done
[ $# -gt 0 ] && shift
others=("$@")
if [ ${#large[@]} -eq 0 ]; then
	echo "usage: scripts/signoff_all.sh LARGE_CONFIG=CPU_SECONDS ... -- OTHER_CONFIG ..." >&2
	exit 2
fi
for weight in "${weights[@]}"; do
	[[ $weight =~ ^[0-9]+$ ]] && [ "$weight" -gt 0 ] || {
		echo "signoff_all: CPU seconds must be a whole number above zero, not '$weight'" >&2
		exit 2
	}
done
mkdir -p build/logs
cores=$(nproc)

# Run one configuration on a number of cores, timed
run_config() {
	local config=$1 jobs=$2 name
	name=$(basename "$config" .toml)
	rm -f "build/logs/signoff-$name".*
	echo "== signoff run $config: started on $jobs cores"
	local TIMEFORMAT="$name: %R s wall, %U s user, %S s system"
	{ time signoff run "$config" -j "$jobs" >"build/logs/signoff-$name.log" 2>&1; } 2>"build/logs/signoff-$name.time"
	echo "$?" >"build/logs/signoff-$name.status"
	echo "== signoff run $config: finished"
}

# Run the other configurations one after another
run_others() {
	local jobs=$1 config
	for config in "${others[@]}"; do
		run_config "$config" "$jobs"
	done
}

# Sample every simulator's CPU and waiting time while the configurations run
python3 -m measure.cpu_sampler build/logs/cpu_samples.tsv &
sampler=$!

# Share the cores so that no run waits for a core held by another configuration
# Each large configuration gets a share of the cores in proportion to its CPU time, so that they end
# near together, and the small ones take one core in turn beside them. A list schedule of the runs'
# CPU times on 8 cores ends about 2 minutes sooner this way than with the large ones one after the
# other on every core, because each of those spends its last minutes on a few long runs (the sfdr
# records, the model bench and its fault) while the other cores idle. Below one core for each lane,
# everything runs one after another on every core.
pids=()
if [ "$cores" -lt $((${#large[@]} + 1)) ]; then
	echo "== $cores cores: every configuration in turn on every core"
	(
		for config in "${large[@]}"; do
			run_config "$config" "$cores"
		done
		run_others "$cores"
	) &
	pids+=($!)
else
	total=0
	for weight in "${weights[@]}"; do
		total=$((total + weight))
	done
	free=$((cores - 1))
	left=$free
	for index in "${!large[@]}"; do
		share=$(((free * weights[index] + total / 2) / total))
		[ "$share" -ge 1 ] || share=1
		remaining=$((${#large[@]} - index - 1))
		[ "$share" -le $((left - remaining)) ] || share=$((left - remaining))
		[ "$index" -lt $((${#large[@]} - 1)) ] || share=$left
		left=$((left - share))
		run_config "${large[index]}" "$share" &
		pids+=($!)
	done
	run_others 1 &
	pids+=($!)
fi
wait "${pids[@]}"
kill "$sampler"
wait "$sampler"
sampled=$?

# Print each log and judge its verdict
status=0
if [ "$sampled" != 0 ]; then
	echo "== the CPU sampler stopped with status $sampled, so the CPU times below are incomplete"
	status=1
fi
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
	python3 -m measure.runtime "$config" "build/signoff/$(basename "$config" .toml)" build/logs/cpu_samples.tsv || status=1
done
exit $status
