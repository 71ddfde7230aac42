#!/usr/bin/env bash
# Steps of `make check`, each timed. Any failing step stops the run with its status.
set -euo pipefail
cd "$(dirname "$0")/.."

step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== $name"
    "$@"
    echo "=== $name: $((SECONDS - start)) s"
}

step build make --no-print-directory aglo
step unit make --no-print-directory unit
step draw make --no-print-directory draw
step characterise make --no-print-directory characterise
step blocks make --no-print-directory blocks
step block-extract make --no-print-directory block-extract
step block-study make --no-print-directory block-study
step checks make --no-print-directory checks
step signoff-ag signoff run signoff/ag.toml
step signoff-dls signoff run signoff/dls.toml
step signoff-dls-kit signoff run signoff/dls_kit.toml --only routed

# SUMMARY
echo "=== disk"
du -sh build
echo "=== pending (signoff/pending)"
grep -vE '^\s*(#|$)' signoff/pending || echo "(none)"
echo "=== git status --porcelain"
changes=$(git status --porcelain)
if [ -n "$changes" ]; then
    echo "$changes"
    echo "a committed file was changed or an untracked file was left by the build" >&2
    exit 1
fi
echo "(clean)"
