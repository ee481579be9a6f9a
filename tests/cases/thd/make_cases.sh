#!/usr/bin/env bash
# Writes the hand-made bad records of tests/test_measure_thd.py into this
# folder (their outputs are committed beside this script). Each holds one
# fault; every other line is a legal "held = VALUE" sample.
set -euo pipefail
cd "$(dirname "$0")"
record() {  # record FILE PERIODS COUNT [LINE-NUMBER REPLACEMENT]
  local file=$1 periods=$2 count=$3 at=${4:-0} text=${5:-}
  echo "periods = $periods" > "$file"
  for i in $(seq 1 "$count"); do
    if [ "$i" = "$at" ]; then echo "$text"; else echo "held = 0.1"; fi
  done >> "$file"
}
record short.txt 64 63                  # one sample fewer than the header says
record long.txt 64 65                   # one sample more
record garbled.txt 64 64 30 "held 0.1 V"
record nan.txt 64 64 12 "held = nan"
record off_bin.txt 60 60                # 60 samples: the tone falls between bins
echo "held = 0.1" > no_header.txt       # no "periods = N" line
: > empty.txt
