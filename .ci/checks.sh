# shell functions of .ci/run, sourced under set -euo pipefail

# true when the loader cache lists the library; the cache is read whole, because a reader that
# stops at the first match (grep -q) kills ldconfig by SIGPIPE and pipefail then fails the check
loader_lists() {
    local cache
    cache=$(PATH="$PATH:/sbin:/usr/sbin" ldconfig -p) || return 1
    [[ $cache == *"$1 "* ]]
}

# cpu seconds of every child reaped so far; times runs in this shell, never in a subshell,
# because a subshell starts its own count at zero
children_cpu() {
    times >build/ci/times.txt
    awk 'NR == 2 { for (i = 1; i <= NF; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
         END { printf "%.1f\n", total }' build/ci/times.txt
}

part_start() {
    part_cpu=$(children_cpu)
    part_wall=$SECONDS
}

part_end() {
    local now
    now=$(children_cpu)
    printf '%s\t%s\t%s\n' "$1" "$(awk -v a="$part_cpu" -v b="$now" 'BEGIN { printf "%.0f", b - a }')" \
        "$((SECONDS - part_wall))" >>build/ci/parts.tsv
}

print_parts() {
    awk -F '\t' '{ printf "cpu: %-20s %6d s (wall %d s)\n", $1, $2, $3; total += $2 }
                 END { printf "cpu: %-20s %6d s\n", "total", total }' build/ci/parts.tsv
}

# the faults check's own line of a signoff report, whose time signoff gives in wall seconds
fault_seconds() {
    python3 - "$1" <<'PY'
import json, sys
report = json.load(open(sys.argv[1]))
for check in report.get("checks", []):
    if check.get("name") == "faults":
        print(f"faults of {report.get('name', '?')}: {check.get('status', '?')}, {check.get('seconds', '?')} s wall")
PY
}
