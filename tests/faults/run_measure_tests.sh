#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."

# A copied build/cmake names the tree it came from, so this tree gets a folder of its own.
folder=build/fault-measure
export CCACHE_BASEDIR="$PWD"
export CCACHE_DIR="${CCACHE_DIR:-$PWD/build/ccache}"
rm -rf "$folder"

# BUILD
if ! { cmake -S . -B "$folder" -DCMAKE_BUILD_TYPE=Release -Wno-dev > /dev/null &&
       cmake --build "$folder" -j 2 --target test_measure > /dev/null; }; then
    echo "MEASURE TESTS NOT BUILT"
    exit 2
fi

# RUN
if "$folder/test_measure"; then
    echo "MEASURE TESTS PASS"
else
    echo "MEASURE TESTS FAIL"
    exit 1
fi
