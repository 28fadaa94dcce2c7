#!/bin/sh
# Writes the raw-file cases into the folder given (the tests pass a temporary one):
# ngspice runs rc.sp for good binary and ascii files, then copies are cut and garbled here.
# The tests run this at the start of each session, so no waveform is kept in the repository.
set -e
out=${1:?usage: make_raw_cases.sh OUTPUT_FOLDER}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
cd "$out"
ngspice -b "$here/rc.sp" > ngspice.log 2>&1
for f in rc_binary.raw rc_ascii.raw rc_ac.raw; do [ -s "$f" ] || { echo "ngspice wrote no $f"; exit 1; }; done
head -c 1500 rc_binary.raw > truncated_binary.raw
head -n 60 rc_ascii.raw > truncated_ascii.raw
sed 's/^No. Points: .*/No. Points: 99999/' rc_ascii.raw > wrong_count_ascii.raw
sed 's/^Flags: real/Flags: rael/' rc_binary.raw > garbled_flags_binary.raw
sed '19s/[0-9]e/xe/' rc_ascii.raw > garbled_number_ascii.raw
: > empty.raw
