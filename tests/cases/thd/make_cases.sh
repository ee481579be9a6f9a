#!/usr/bin/env bash
# Writes the hand-made bad records of tests/test_measure_thd.py into this
# folder (their outputs are committed beside this script). Each holds one
# fault; every other line is a legal header line or "held = VALUE" sample.
set -euo pipefail
cd "$(dirname "$0")"
record() {  # record FILE PERIODS TONE-LINE COUNT [LINE-NUMBER REPLACEMENT]
  local file=$1 periods=$2 tone=$3 count=$4 at=${5:-0} text=${6:-}
  echo "periods = $periods" > "$file"
  if [ -n "$tone" ]; then echo "$tone" >> "$file"; fi
  for i in $(seq 1 "$count"); do
    if [ "$i" = "$at" ]; then echo "$text"; else echo "held = 0.1"; fi
  done >> "$file"
}
record short.txt 64 "cycles = 7" 63     # one sample fewer than the header says
record long.txt 64 "cycles = 7" 65      # one sample more
record garbled.txt 64 "cycles = 7" 64 29 "held 0.1 V"   # on line 31
record nan.txt 64 "cycles = 7" 64 12 "held = nan"
record off_bin.txt 60 "cycles = 7" 60   # 60 samples: the tone falls between bins
record no_tone.txt 64 "" 64             # no "cycles = C" line
record garbled_tone.txt 64 "cycles = 7 MHz" 64
record nyquist_tone.txt 64 "cycles = 32" 64   # the tone on Nyquist, one past 31
echo "held = 0.1" > no_header.txt       # no "periods = N" line
: > empty.txt
