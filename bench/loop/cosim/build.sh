#!/bin/sh
# Build the node logic for d_cosim
set -eu

if [ $# -ne 4 ] && [ $# -ne 6 ] && [ $# -ne 7 ]; then
  echo "usage: build.sh OUTDIR COARSE FINE_6P10 N [MODE WARM_START [REGISTER_11]]" >&2
  exit 2
fi
outdir=$1
coarse=$2
fine=$3
divide=$4
mode=${5:-0}
warm=${6:-1}
register11=${7:-32888}

# Check the presets
in_range() {
  case $1 in
    ''|*[!0-9]*) return 1 ;;
  esac
  [ "$1" -ge "$2" ] && [ "$1" -le "$3" ]
}
in_range "$coarse" 0 63 || { echo "build.sh: COARSE must be 0 to 63, got '$coarse'" >&2; exit 2; }
in_range "$fine" 0 65535 || { echo "build.sh: FINE_6P10 must be 0 to 65535, got '$fine'" >&2; exit 2; }
in_range "$divide" 9 15 || { echo "build.sh: N must be 9 to 15, got '$divide'" >&2; exit 2; }
in_range "$mode" 0 2 || { echo "build.sh: MODE must be 0 to 2, got '$mode'" >&2; exit 2; }
in_range "$warm" 0 1 || { echo "build.sh: WARM_START must be 0 or 1, got '$warm'" >&2; exit 2; }
in_range "$register11" 0 65535 || { echo "build.sh: REGISTER_11 must be 0 to 65535, got '$register11'" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "build.sh: ngspice not found" >&2; exit 1; }
command -v verilator >/dev/null || { echo "build.sh: verilator not found" >&2; exit 1; }

here=$(cd "$(dirname "$0")" && pwd)
rtl=$(cd "$here/../../../rtl" && pwd)
mkdir -p "$outdir"
cd "$outdir"

# Clear the last build, since vlnggen refuses to run beside stale headers
rm -rf zebrel_cosim_obj_dir zebrel_cosim.so inputs.h outputs.h inouts.h

# Name the library after the first .v argument, which vlnggen requires
printf '`include "zebrel_cosim.sv"\n' > zebrel_cosim.v

# Verilate and link through vlnggen. --x-initial-edge fires edges at time 0, because the verilated flops start at 0 and a reset held low from the start would otherwise have no falling edge.
echo "build.sh: building zebrel_cosim.so in $(pwd) (coarse $coarse, fine $fine/1024, N $divide, mode $mode, warm start $warm, register 11 $register11)"
ngspice vlnggen -- --x-initial-edge -Wall --top-module zebrel_cosim \
  "-I$here" "-I$rtl" "-GPRESET_COARSE=$coarse" "-GPRESET_FINE=$fine" "-GN=$divide" \
  "-GMODE=$mode" "-GWARM_START=$warm" "-GREGISTER_11=$register11" \
  zebrel_cosim.v "$rtl"/zebrel_*.sv < /dev/null > build.log 2>&1 || true

# Fail unless the library came out, since vlnggen exits 0 after an error
if [ ! -s zebrel_cosim.so ]; then
  tail -n 30 build.log >&2
  echo "build.sh: FAILED, see $(pwd)/build.log" >&2
  exit 1
fi
echo "build.sh: wrote $(pwd)/zebrel_cosim.so"
