# shell functions of .ci/run, sourced under set -euo pipefail

# true when the loader cache lists the library; the cache is read whole, because a reader that
# stops at the first match (grep -q) kills ldconfig by SIGPIPE and pipefail then fails the check
loader_lists() {
    local cache
    cache=$(PATH="$PATH:/sbin:/usr/sbin" ldconfig -p) || return 1
    [[ $cache == *"$1 "* ]]
}
