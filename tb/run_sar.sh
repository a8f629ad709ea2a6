#!/usr/bin/env bash
# sakgm SAR benches on the model
set -euo pipefail
cd "$(dirname "$0")/.."

rtl=${SAR_RTL:-rtl/sakgm_sar.sv}
params=tests/cases/sar_model_params.txt
build=${SIGNOFF_DIR:-build/sar_model}
model=model/sakgm_model.sv
bench=tb/sakgm_sar_tb.sv
started=$SECONDS

stop() {
  echo "run_sar: $*" >&2
  exit 1
}

# Check the tools and sources
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || stop "missing tool: $tool must be on PATH"
done
for file in "$rtl" "$params" "$model" "$bench"; do
  [[ -f $file ]] || stop "missing file: $file"
done
mkdir -p "$build"
echo "progress: RTL $rtl, table $params, build in $build"

# Compile one top of the bench
compile() {
  local name=$1 top=$2
  echo "progress: compiling $top"
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$build/$name.vvp" -s "$top" \
       "$bench" "$model" "$rtl" > "$build/$name.compile.log" 2>&1; then
    cat "$build/$name.compile.log"
    stop "compile of $top failed"
  fi
  [[ -s $build/$name.compile.log ]] && sed 's/^/  /' "$build/$name.compile.log"
  return 0
}

# Run one top on the model, showing its progress and holding back its figures
#
# vvp prints run-time errors and still exits 0, so the log is searched for them.
run() {
  local name=$1
  echo "progress: running $name"
  if ! vvp -N "$build/$name.vvp" +comparator=model +model_params="$params" 2>&1 | tee "$build/$name.log" \
       | sed -E '/^[A-Za-z_][A-Za-z0-9_]* = /d'; then
    stop "simulation of $name failed"
  fi
  if grep -qE '^(VVP ERROR|FATAL|ERROR|Error)|internal error' "$build/$name.log"; then
    stop "simulation of $name reported an error (see $build/$name.log)"
  fi
}

# Read a figure that a log gives exactly once
figure() {
  local name=$1 log=$2 count
  count=$(grep -cE "^$name = [0-9]+\$" "$log" || true)
  [[ $count -eq 1 ]] || stop "$name given $count times in $log"
  sed -nE "s/^$name = ([0-9]+)\$/\1/p" "$log"
}

compile sar_bench sakgm_sar_tb
compile sar_reset sakgm_sar_reset_tb

run sar_bench
run sar_reset

bench_failures=$(figure failures "$build/sar_bench.log")
bench_checks=$(figure checks "$build/sar_bench.log")
bench_unknown=$(figure unknown_outputs "$build/sar_bench.log")
reset_failures=$(figure failures "$build/sar_reset.log")
reset_checks=$(figure checks "$build/sar_reset.log")
reset_unknown=$(figure unknown_outputs "$build/sar_reset.log")

echo "progress: sar_bench failed $bench_failures of $bench_checks checks, $bench_unknown unknown outputs"
echo "progress: sar_reset failed $reset_failures of $reset_checks checks, $reset_unknown unknown outputs"
echo "progress: both benches took $((SECONDS - started)) s"
echo "failures = $((bench_failures + reset_failures))"
echo "unknown_outputs = $((bench_unknown + reset_unknown))"
