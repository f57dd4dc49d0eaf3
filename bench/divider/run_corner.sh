#!/bin/sh
# Corner wrapper for the divider and receiver benches
set -eu

corner=$1
folder=$2
shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)

# Pick the corner's process, supply and temperature
case $corner in
    tt) process=tt; vdd=1.8; temp=27 ;;
    ss) process=ss; vdd=1.71; temp=125 ;;
    ff) process=ff; vdd=1.89; temp=-40 ;;
    ss_cold) process=ss; vdd=1.71; temp=-40 ;;
    ff_hot) process=ff; vdd=1.71; temp=125 ;;
    *) echo "run_corner: unknown corner $corner" >&2; exit 2 ;;
esac

# Write the model header and the leaf netlist that the sign-off command would supply
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.param vdd=%s\n' \
    "$PDK_ROOT" "$process" "$temp" "$vdd" > "$folder/header.spice"
cat "$root"/spice/zebrel_div23.spice "$root"/spice/zebrel_half.spice \
    "$root"/spice/zebrel_retime.spice "$root"/spice/zebrel_schmitt.spice \
    "$root"/spice/zebrel_mux.spice > "$folder/netlist.spice"

echo "run_corner: $corner ($process, $vdd V, $temp C) in $folder"
cd "$root"
SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp \
SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/netlist.spice SIGNOFF_DIR=$folder \
    exec "$@"
