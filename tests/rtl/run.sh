#!/bin/sh
# Run the logic testbenches under Icarus Verilog
set -u

build=${1:-build/rtl}
shift || true
jobs=${RTL_JOBS:-4}

# Take every testbench unless some are named
if [ $# -gt 0 ]; then
  tests=$*
else
  tests=$(for file in tests/rtl/tb_*.sv; do [ -e "$file" ] && basename "$file" .sv | sed 's/^tb_//'; done)
fi
[ -n "$tests" ] || { echo "rtl-test: no testbench found in tests/rtl"; exit 1; }
command -v iverilog >/dev/null || { echo "rtl-test: iverilog not found"; exit 1; }
command -v vvp >/dev/null || { echo "rtl-test: vvp not found"; exit 1; }
mkdir -p "$build"

# Compile and run every testbench, a few at once, each leaving its log and exit code
echo "rtl-test: running $(echo $tests | wc -w) testbenches, $jobs at once"
for test in $tests; do
  rm -f "$build/tb_$test.log" "$build/tb_$test.status"
  echo "$test"
done | xargs -P "$jobs" -I {} sh -c '
  test={}; build=$1
  if iverilog -g2012 -Itests/rtl -o "$build/tb_$test.vvp" "tests/rtl/tb_$test.sv" rtl/zebrel_*.sv \
       > "$build/tb_$test.compile" 2>&1; then
    vvp -N "$build/tb_$test.vvp" > "$build/tb_$test.log" 2>&1
    echo $? > "$build/tb_$test.status"
  else
    echo compile > "$build/tb_$test.status"
  fi' sh "$build"

# Report in order
total_passed=0
total_failed=0
broken=""

for test in $tests; do
  echo "rtl-test: tb_$test"
  log="$build/tb_$test.log"
  status=$(cat "$build/tb_$test.status" 2>/dev/null || echo missing)
  if [ "$status" = compile ] || [ "$status" = missing ]; then
    cat "$build/tb_$test.compile" 2>/dev/null
    echo "  did not compile or run ($status)"
    broken="$broken $test"
    continue
  fi
  grep -v ' called at ' "$log" | grep -vE '^[0-9]+ passed, [0-9]+ failed$'

  # Read the tally, which must be present and match the exit code
  tally=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
  if [ -z "$tally" ]; then
    echo "  no tally in $log"
    broken="$broken $test"
    continue
  fi
  echo "  $tally"
  passed=${tally%% passed*}
  failed=${tally#*, }
  failed=${failed%% failed}
  total_passed=$((total_passed + passed))
  total_failed=$((total_failed + failed))
  if [ "$status" -ne 0 ] && [ "$failed" -eq 0 ]; then
    broken="$broken $test"
  fi
done

if [ -n "$broken" ]; then
  echo "rtl-test: did not complete:$broken"
  total_failed=$((total_failed + 1))
fi
echo "$total_passed passed, $total_failed failed"
[ "$total_failed" -eq 0 ]
