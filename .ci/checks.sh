# shell functions of .ci/run, sourced under set -euo pipefail

# true when the loader cache lists the library; the cache is read whole, because a reader that
# stops at the first match (grep -q) kills ldconfig by SIGPIPE and pipefail then fails the check
loader_lists() {
    local cache
    cache=$(PATH="$PATH:/sbin:/usr/sbin" ldconfig -p) || return 1
    [[ $cache == *"$1 "* ]]
}

# sets the variable named $1 to the cpu seconds of every child reaped so far; times must run in
# this shell, never in a command substitution, because a subshell counts its children from zero
children_cpu() {
    times >build/ci/times.txt
    printf -v "$1" '%s' "$(awk 'NR == 2 { for (i = 1; i <= NF; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
                                END { printf "%.1f", total }' build/ci/times.txt)"
}

part_start() {
    children_cpu part_cpu
    part_wall=$SECONDS
}

# a part's cpu time less the seconds of $2, which another line counts
part_end() {
    local now
    children_cpu now
    printf '%s\t%s\t%s\n' "$1" "$(awk -v a="$part_cpu" -v b="$now" -v c="${2:-0}" 'BEGIN { printf "%.0f", b - a - c }')" \
        "$((SECONDS - part_wall))" >>build/ci/parts.tsv
}

print_parts() {
    awk -F '\t' '{ printf "cpu: %-20s %6d s%s\n", $1, $2, ($3 == "" ? " (within the signoff runs)" : " (wall " $3 " s)"); total += $2 }
                 END { printf "cpu: %-20s %6d s\n", "total", total }' build/ci/parts.tsv
}

# cpu seconds that the steps of the fault entries have added up so far
fault_cpu() {
    awk '{ total += $1 } END { printf "%.1f\n", total }' "$ZAPCORN_FAULT_CPU"
}
