#!/usr/bin/env bash
# ==============================================================================
# run_bench.sh   Compiles and runs the sinc3 decimator bench in Icarus
# ==============================================================================

set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")

fail() {
  echo "run_bench: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

out=${SIGNOFF_DIR:-$root/build/decimator}
mkdir -p "$out" || fail "cannot make $out"
image="$out/tb_ganvar_sinc3.vvp"
compile_log="$out/iverilog.log"
sim_log="$out/vvp.log"
rm -f "$image" "$compile_log" "$sim_log"

# iverilog's own temporary files go there too
if ! TMPDIR="$out" iverilog -g2012 -Wall -s tb_ganvar_sinc3 -o "$image" \
      "$root/model/ganvar_model.sv" "$here/ganvar_sinc3.sv" "$here/tb_ganvar_sinc3.sv" \
      > "$compile_log" 2>&1; then
  cat "$compile_log" >&2
  fail "compilation failed, see $compile_log"
fi
[ -s "$image" ] || fail "iverilog wrote no image"

# -n: a $stop ends the run instead of waiting for input
(cd "$out" && vvp -n "$image") > "$sim_log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
  tail -n 20 "$sim_log" >&2
  fail "vvp exited with status $status, see $sim_log"
fi

# The bench describes its failures in the log; they go to stderr
grep '^FAIL' "$sim_log" | head -n 20 >&2

count=$(grep -c '^failures = ' "$sim_log")
if [ "$count" -ne 1 ]; then
  tail -n 20 "$sim_log" >&2
  fail "the log holds $count lines 'failures = N', not one: the bench did not reach its end"
fi
line=$(grep '^failures = ' "$sim_log")
[[ "$line" =~ ^failures\ =\ [0-9]+$ ]] || fail "not a failure count: '$line'"
grep -q '\$finish called' "$sim_log" || fail "the simulation did not reach \$finish, see $sim_log"

echo "$line"
