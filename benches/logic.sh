#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-build/work/logic}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic.sh: $tool is not installed" >&2; exit 1; }
done

sources=(model/leoci_model.sv rtl/leoci_encoder.sv)

run_bench() {
  local name=$1
  rm -f "$out/$name.vvp" "$out/$name.log"
  if ! iverilog -g2012 -o "$out/$name.vvp" "${sources[@]}" "benches/$name.sv"; then
    echo "logic.sh: $name does not compile" >&2
    exit 1
  fi
  if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    cat "$out/$name.log"
    echo "logic.sh: $name stopped before its end" >&2
    exit 1
  fi
  cat "$out/$name.log"
}

# the figure comes only from the bench's own end line, which follows every check
figure() {
  local log=$1 pattern=$2 value
  value=$(sed -n -E "s/$pattern/\1/p" "$log")
  if [[ ! $value =~ ^[0-9]+$ ]]; then
    echo "logic.sh: no single end line in $log" >&2
    exit 1
  fi
  echo "$value"
}

run_bench logic_tb
failures=$(figure "$out/logic_tb.log" '^logic_tb: end, [0-9]+ checks, ([0-9]+) failures$')

run_bench reset_tb
unknowns=$(figure "$out/reset_tb.log" '^reset_tb: unknown bits ([0-9]+)$')

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
