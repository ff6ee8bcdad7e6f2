#!/bin/sh
set -u
out=${1:?usage: tb/run.sh FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out" || exit 1

for bench in decoder_tb decoder_reset_tb; do
  log="$out/$bench.log"
  if ! iverilog -g2012 -Wall -o "$out/$bench.vvp" "$root/tb/$bench.sv" "$root/rtl/decoder.sv" > "$log" 2>&1; then
    cat "$log"; echo "$bench: iverilog failed"; exit 1
  fi
  if ! vvp -n "$out/$bench.vvp" >> "$log" 2>&1; then
    cat "$log"; echo "$bench: vvp failed"; exit 1
  fi
  cat "$log"
done

# FIGURES
status=0
for figure in decoder_tb:failures decoder_tb:checks decoder_reset_tb:unknown_outputs decoder_reset_tb:muted_failures; do
  bench=${figure%%:*}
  name=${figure#*:}
  if ! grep -Eq "^$name = [0-9]+\$" "$out/$bench.log"; then
    echo "$bench: no $name line"; status=1
  fi
done
exit $status
