#!/usr/bin/env bash
# =============================================================================
# bounded.sh  one build tool run under a time limit
# =============================================================================
# usage: bounded.sh NAME SECONDS COMMAND [ARG...]
#
# Yosys has hung in abc's pipe with both processes idle after abc had written
# its result, and the same design then synthesised in under a second. A Yosys
# run that times out is therefore run once more, and says so.

set -u
if [ $# -lt 3 ]; then
    echo "bounded.sh: usage: bounded.sh NAME SECONDS COMMAND [ARG...]" >&2
    exit 2
fi
name=$1
limit=$2
shift 2
case $limit in
    ''|*[!0-9]*) echo "bounded.sh: time limit '$limit' is not a whole number of seconds" >&2; exit 2 ;;
esac

tries=1
[ "$name" = yosys ] && tries=2

for attempt in $(seq 1 "$tries"); do
    timeout --kill-after=10 "$limit" "$@"
    status=$?
    case $status in
        124|137)
            echo "$name: timed out after $limit s" >&2
            if [ "$attempt" -lt "$tries" ]; then
                echo "$name: running once more after the time-out" >&2
                continue
            fi
            exit 124
            ;;
        *)
            exit "$status"
            ;;
    esac
done
