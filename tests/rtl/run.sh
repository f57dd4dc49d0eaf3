#!/bin/sh
# Run the logic testbenches under Icarus Verilog
set -u

build=${1:-build/rtl}
shift || true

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

total_passed=0
total_failed=0
broken=""

for test in $tests; do
  echo "rtl-test: tb_$test"
  image="$build/tb_$test.vvp"
  log="$build/tb_$test.log"

  # Compile, then run with a failing exit code on $stop
  if ! iverilog -g2012 -Itests/rtl -o "$image" "tests/rtl/tb_$test.sv" rtl/zebrel_*.sv; then
    broken="$broken $test"
    continue
  fi
  vvp -N "$image" > "$log" 2>&1
  status=$?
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
