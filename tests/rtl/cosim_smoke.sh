#!/bin/sh
# Check the d_cosim library in ngspice
set -u

build=${1:-build/rtl}/cosim
command -v ngspice >/dev/null || { echo "rtl-cosim: ngspice not found"; exit 1; }

# Build with coarse 32, fine 32.0 and N = 12
bench/loop/cosim/build.sh "$build" 32 32768 12 || { echo "0 passed, 1 failed"; exit 1; }
deck="$build/smoke.cir"
log="$build/smoke.log"

# Write the deck, one bridge a bit because an ngspice line of 257 bridge ports fails to parse.
# Hold reset until 100 ns, and set bb low, high from 200 to 1100 ns, then low, with three TDC taps on
echo "rtl-cosim: writing $deck"
{
  echo "* zebrel_cosim smoke test"
  echo "vrst rst 0 pwl(0 0 100n 0 100.1n 1.8)"
  echo "vref ref 0 pulse(0 1.8 10n 0.1n 0.1n 9.9n 20n)"
  echo "vfb fb 0 pulse(0 1.8 12n 0.1n 0.1n 6.6n 20n)"
  echo "vbb bb 0 pwl(0 0 200n 0 200.1n 1.8 1100n 1.8 1100.1n 0)"
  echo "vone one 0 1.8"
  echo "vzero zero 0 0"
  printf 'abridge [rst ref fb bb one one one zero zero zero zero zero] ['
  for k in $(seq 0 11); do printf ' din%d' "$k"; done
  echo " ] adc"
  echo ".model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)"
  printf 'acosim ['
  for k in $(seq 0 11); do printf ' din%d' "$k"; done
  printf ' ] ['
  for k in $(seq 0 256); do printf ' dout%d' "$k"; done
  echo " ] cosim"
  echo ".model cosim d_cosim simulation=\"$(cd "$build" && pwd)/zebrel_cosim.so\" delay=10p"
  for k in $(seq 0 256); do echo "adac$k [dout$k] [v$k] dac"; done
  echo ".model dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)"
  for k in $(seq 0 256); do echo "r$k v$k 0 10k"; done
  printf 'bcoarse coarse 0 v=('
  for k in $(seq 0 62); do printf '+v(v%d)' "$k"; done
  echo ")/1.8"
  printf 'bfine fine 0 v=('
  for k in $(seq 126 188); do printf '+v(v%d)' "$k"; done
  echo ")/1.8"
  printf 'bfineb fineb 0 v=('
  for k in $(seq 189 251); do printf '+v(v%d)' "$k"; done
  echo ")/1.8"
  echo "rcoarse coarse 0 1k"
  echo "rfine fine 0 1k"
  echo "rfineb fineb 0 1k"
  echo ".tran 0.1n 2u"
  echo ".control"
  echo "set num_threads=1"
  echo "run"
  echo "meas tran coarse_start find v(coarse) at=0.5n"
  echo "meas tran fine_start find v(fine) at=0.5n"
  echo "meas tran fineb_start find v(fineb) at=0.5n"
  echo "meas tran appear when v(v0)=0.9 rise=1"
  echo "meas tran divp0 find v(v252) at=50n"
  echo "meas tran divp1 find v(v253) at=50n"
  echo "meas tran divp2 find v(v254) at=50n"
  echo "meas tran dcoen find v(v255) at=50n"
  echo "meas tran refnode find v(v256) at=50n"
  echo "meas tran fine_low find v(fine) at=190n"
  echo "meas tran fine_high find v(fine) at=1100n"
  echo "meas tran fine_end find v(fine) at=1990n"
  echo ".endc"
  echo ".end"
} > "$deck"

echo "rtl-cosim: running ngspice"
ngspice -b "$deck" > "$log" 2>&1 || { echo "rtl-cosim: ngspice failed, see $log"; echo "0 passed, 1 failed"; exit 1; }

# Read each measure, and count a missing one as a miss
passed=0
failed=0
value() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$log"
}
expect() {
  if got=$(value "$1") && awk -v x="$got" "BEGIN { exit !($2) }"; then
    passed=$((passed + 1))
    echo "  $1 = $got, $3"
  else
    failed=$((failed + 1))
    echo "  MISS $1 = ${got:-missing}, expected $3"
  fi
}
expect coarse_start "x > 31.9 && x < 32.1" "preset coarse code 32 at 0.5 ns"
expect fine_start "x > 31.9 && x < 32.1" "preset fine code 32 at 0.5 ns"
expect fineb_start "x > 30.9 && x < 31.1" "31 complements on at 0.5 ns"
expect appear "x < 0.1e-9" "outputs within 0.1 ns of time 0"
expect divp0 "x < 0.1" "div_p0 low for N = 12"
expect divp1 "x < 0.1" "div_p1 low for N = 12"
expect divp2 "x > 1.7" "div_p2 high for N = 12"
expect dcoen "x > 1.7" "dco_en high"
expect refnode "x > 1.7" "ref_node high"
expect fine_low "x < 31.5" "fine code below 32 after 100 ns at e = -7"
low=$(value fine_low || echo 0)
high=$(value fine_high || echo 0)
expect fine_high "x > $low + 3" "fine code up by 3 after 900 ns at e = +7"
expect fine_end "x < $high - 3" "fine code down by 3 after 900 ns at e = -7"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
