#!/usr/bin/env bash
# One logged study run
set -u
log=$1
shift

# Record the command, the date and the tree
mkdir -p "$(dirname "$log")"
tree="commit $(git rev-parse --short HEAD)"
test -z "$(git status --porcelain)" || tree="uncommitted tree of $(date -u +%F) on $tree"
{ echo "command: $*"; echo "date: $(date -u '+%F %H:%M UTC')"; echo "tree: $tree"; } > "$log.part"

# Run it, and keep going when it fails, because the table reads the failure from the exit line
echo "$*"
"$@" >> "$log.part" 2>&1
echo "exit: $?" >> "$log.part"
mv "$log.part" "$log"
tail -n 4 "$log"
