#!/usr/bin/env bash
# Run the DCO bench at one corner outside the sign-off command
set -euo pipefail

corner=${1:?usage: run_corner.sh tt|ss|ff [work folder]}
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${2:-$root/build/dco/$corner}
mkdir -p "$work"
work=$(cd "$work" && pwd)

case $corner in
  tt) vdd=1.8;  temp=27 ;;
  ss) vdd=1.71; temp=125 ;;
  ff) vdd=1.89; temp=-40 ;;
  *) echo "run_corner.sh: unknown corner $corner" >&2; exit 2 ;;
esac
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Write the model header for the corner
cat > "$work/header.spice" <<END
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner
.temp $temp
.param vdd=$vdd
END

# Gather the leaf cells the bench instantiates
cat "$root/spice/zebrel_dco.spice" "$root/spice/zebrel_outbuf.spice" "$root/spice/zebrel_decap.spice" > "$work/netlist.spice"

echo "run_corner.sh: corner $corner in $work"
cd "$root"
SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_DIR=$work \
  SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/netlist.spice \
  python3 "$root/bench/dco/dco_bench.py" | tee "$work/figures.txt"
