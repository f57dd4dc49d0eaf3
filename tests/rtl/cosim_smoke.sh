#!/bin/sh
# Check the d_cosim library in ngspice
set -u

build=${1:-build/rtl}/cosim
command -v ngspice >/dev/null || { echo "rtl-cosim: ngspice not found"; exit 1; }

# Build a warm start in reference mode from coarse 20, fine 40.0 and N = 12, with a gain scale of 1.0 (128 in 1.7)
bench/loop/cosim/build.sh "$build" 20 40960 12 0 1 32888 || { echo "0 passed, 1 failed"; exit 1; }
deck="$build/smoke.cir"
log="$build/smoke.log"

# Name the 36 inputs and 277 outputs in their vector order
inputs="rst ref fb half bb tog t0 t1 t2 t3 t4 t5 t6 t7 mesh we"
inputs="$inputs $(for k in $(seq 0 3); do printf 'a%d ' "$k"; done)"
inputs="$inputs $(for k in $(seq 0 15); do printf 'w%d ' "$k"; done)"

# Write the deck, one bridge a bit because an ngspice line of 257 bridge ports fails to parse.
# Hold reset until 100 ns. clk_fb is high for 6 of 12 DCO cycles at 600 MHz, and the toggle flips 2 ns after each rising edge.
# bb is low, high from 400 to 1300 ns, then low, with three TDC taps on. The bus reads CODES and writes it once at 1500 ns, which is refused.
echo "rtl-cosim: writing $deck"
{
  echo "* zebrel_cosim smoke test"
  echo "vrst rst 0 pwl(0 0 100n 0 100.1n 1.8)"
  echo "vref ref 0 pulse(0 1.8 10n 0.1n 0.1n 9.9n 20n)"
  echo "vfb fb 0 pulse(0 1.8 12n 0.1n 0.1n 9.9n 20n)"
  echo "vhalf half 0 pulse(0 1.8 12.2n 0.1n 0.1n 19.9n 40n)"
  echo "vtog tog 0 pulse(0 1.8 14n 0.1n 0.1n 19.9n 40n)"
  echo "vbb bb 0 pwl(0 0 400n 0 400.1n 1.8 1300n 1.8 1300.1n 0)"
  echo "vwe we 0 pwl(0 0 1505n 0 1505.1n 1.8 1515n 1.8 1515.1n 0)"
  echo "vone one 0 1.8"
  echo "vzero zero 0 0"
  for name in t0 t1 t2 a0 a2 a3; do echo "r$name $name one 1"; done
  for name in t3 t4 t5 t6 t7 mesh a1 $(for k in $(seq 0 15); do printf 'w%d ' "$k"; done); do
    echo "r$name $name zero 1"
  done
  k=0
  for name in $inputs; do
    echo "abridge$k [$name] [din$k] adc"
    k=$((k + 1))
  done
  echo ".model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)"
  printf 'acosim ['
  for k in $(seq 0 35); do printf ' din%d' "$k"; done
  printf ' ] ['
  for k in $(seq 0 276); do printf ' dout%d' "$k"; done
  echo " ] cosim"
  echo ".model cosim d_cosim simulation=\"$(cd "$build" && pwd)/zebrel_cosim.so\" delay=10p"
  for k in $(seq 0 276); do echo "adac$k [dout$k] [v$k] dac"; done
  echo ".model dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)"
  for k in $(seq 0 276); do echo "r$k v$k 0 10k"; done
  printf 'bcoarse coarse 0 v=('
  for k in $(seq 0 62); do printf '+v(v%d)' "$k"; done
  echo ")/1.8"
  printf 'bcoarseb coarseb 0 v=('
  for k in $(seq 63 125); do printf '+v(v%d)' "$k"; done
  echo ")/1.8"
  printf 'bfine fine 0 v=('
  for k in $(seq 126 188); do printf '+v(v%d)' "$k"; done
  echo ")/1.8"
  printf 'bfineb fineb 0 v=('
  for k in $(seq 189 251); do printf '+v(v%d)' "$k"; done
  echo ")/1.8"
  printf 'bread read 0 v=('
  for k in $(seq 8 13); do printf '+v(v%d)*%d' "$((261 + k))" "$((1 << (k - 8)))"; done
  echo ")/1.8"
  for name in coarse coarseb fine fineb read; do echo "r$name $name 0 1k"; done
  echo ".tran 0.1n 2u"
  echo ".control"
  echo "set num_threads=1"
  echo "run"
  echo "meas tran coarse_start find v(coarse) at=0.5n"
  echo "meas tran coarseb_start find v(coarseb) at=0.5n"
  echo "meas tran fine_start find v(fine) at=0.5n"
  echo "meas tran fineb_start find v(fineb) at=0.5n"
  echo "meas tran appear when v(v0)=0.9 rise=1"
  echo "meas tran divp0 find v(v252) at=50n"
  echo "meas tran divp1 find v(v253) at=50n"
  echo "meas tran divp2 find v(v254) at=50n"
  echo "meas tran dcoen find v(v255) at=50n"
  echo "meas tran refnode find v(v256) at=50n"
  echo "meas tran read_coarse find v(read) at=390n"
  echo "meas tran fine_low find v(fine) at=390n"
  echo "meas tran fine_high find v(fine) at=1300n"
  echo "meas tran fine_end find v(fine) at=1990n"
  echo "meas tran locked_end find v(v257) at=1990n"
  echo "meas tran lol_end find v(v258) at=1990n"
  echo "meas tran calfail_end find v(v259) at=1990n"
  echo "meas tran badwrite_before find v(v260) at=1500n"
  echo "meas tran badwrite_end find v(v260) at=1990n"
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
expect coarse_start "x > 19.9 && x < 20.1" "preset coarse code 20 at 0.5 ns"
expect coarseb_start "x > 42.9 && x < 43.1" "43 coarse complements on at 0.5 ns"
expect fine_start "x > 39.9 && x < 40.1" "preset fine code 40 at 0.5 ns"
expect fineb_start "x > 22.9 && x < 23.1" "23 fine complements on at 0.5 ns"
expect appear "x < 0.1e-9" "outputs within 0.1 ns of time 0"
expect divp0 "x < 0.1" "div_p0 low for N = 12"
expect divp1 "x < 0.1" "div_p1 low for N = 12"
expect divp2 "x > 1.7" "div_p2 high for N = 12"
expect dcoen "x > 1.7" "dco_en high"
expect refnode "x > 1.7" "ref_node high"
expect read_coarse "x > 19.9 && x < 20.1" "CODES reads coarse 20 on rdata"
expect fine_low "x < 39.5" "fine code below 40 after the warm start at e = -7"
low=$(value fine_low || echo 0)
high=$(value fine_high || echo 0)
expect fine_high "x > $low + 3" "fine code up by 3 after 900 ns at e = +7"
expect fine_end "x < $high - 3" "fine code down by 3 after 700 ns at e = -7"
expect locked_end "x < 0.1" "locked low at |e| = 7"
expect lol_end "x < 0.1" "lol low"
expect calfail_end "x < 0.1" "cal_fail low"
expect badwrite_before "x < 0.1" "bad_write low before the write"
expect badwrite_end "x > 1.7" "bad_write high after the refused write to CODES"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
