#!/usr/bin/env bash
# Runs a command and prints the lines that a bench writes to its log while it runs, because
# signoff sim prints a bench's output only when the bench has ended.
# usage: tools/follow.sh LOG COMMAND...
set -uo pipefail
log=$1
shift
"$@" &
job=$!
tail --pid="$job" -n +1 -F "$log" 2>/dev/null &
follower=$!
wait "$job"
status=$?
wait "$follower"
exit $status
