#!/bin/sh
# Stands in for lclayout and hangs: notes the pid of its sleep and its arguments in the file
# named by its first argument, then sleeps far past the hang guard the test sets.
calls="$1"
shift
sleep 600 &
echo "$! $*" >> "$calls"
wait
