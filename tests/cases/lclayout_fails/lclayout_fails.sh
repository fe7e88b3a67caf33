#!/bin/sh
# Stands in for lclayout and draws nothing: notes its hash seed and its arguments in the file
# named by its first argument, then exits 1 as a failed place-and-route does.
calls="$1"
shift
echo "$PYTHONHASHSEED $*" >> "$calls"
exit 1
