#!/usr/bin/env bash
set -u

fail() {
  echo "error: $*" >&2
  exit 1
}

# The RTL is named relative to where the script was started
rtl=${1:-${CTRL_RTL:-rtl/ledrail_ctrl.sv}}
case "$rtl" in
  /*) ;;
  *) rtl="$PWD/$rtl" ;;
esac
cd "$(dirname "$0")/.." || fail "cannot enter the project root"
[ -f "$rtl" ] || fail "RTL $rtl not found"
run_dir=${SIGNOFF_DIR:-build/ctrl_bench}
mkdir -p "$run_dir" || fail "cannot make $run_dir"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# COMPILE AND RUN
# The testbench goes first so that its timescale also covers the RTL.
simulate() {
  local name=$1 testbench=$2
  iverilog -g2012 -o "$run_dir/$name.vvp" "$testbench" "$rtl" >"$run_dir/$name.compile.log" 2>&1 \
    || { cat "$run_dir/$name.compile.log" >&2; fail "$testbench did not compile"; }
  vvp -n "$run_dir/$name.vvp" >"$run_dir/$name.log" 2>&1 \
    || { tail -n 20 "$run_dir/$name.log" >&2; fail "$testbench stopped with an error"; }
}

# The figure line must stand once in the log, with a whole number
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = " "$log")
  [ -n "$lines" ] || fail "$log has no '$name = ' line"
  [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || fail "$log has more than one '$name = ' line"
  [[ "$lines" =~ ^$name\ =\ ([0-9]+)$ ]] || fail "cannot read '$lines' in $log"
  echo "${BASH_REMATCH[1]}"
}

simulate bench tb/ledrail_ctrl_tb.sv
simulate reset tb/ledrail_ctrl_reset_tb.sv
failures=$(figure failures "$run_dir/bench.log") || exit 1
unknowns=$(figure reset_unknowns "$run_dir/reset.log") || exit 1
checks=$(grep -E '^checks run: [0-9]+$' "$run_dir/bench.log") || fail "bench.log does not say how many checks ran"

# SUMMARY
echo "RTL: ${rtl#"$PWD/"}"
grep -h -E '^(FAIL|RESET FAIL)' "$run_dir/bench.log" "$run_dir/reset.log"
grep -E '^(seed|covered) ' "$run_dir/bench.log"
echo "$checks"
grep -E '^outputs sampled: ' "$run_dir/reset.log" || fail "reset.log does not say how many outputs were sampled"
echo "failures = $failures"
echo "reset_unknowns = $unknowns"

# CPU TIME
# The second line of the shell's times holds the CPU time of the compiler and simulator runs
times > "$run_dir/times.txt"
tail -n 1 "$run_dir/times.txt" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] }
  printf "cpu_s = %.2f\n", total }'
