# d_cosim library would not build with a 257-bit output

## Seen

`ngspice vlnggen` on a test module with one `output [256:0]` port stopped in the C++ compile with `macro "VL_DATA" passed 5 arguments, but takes just 4` (run folder build/h_rtl/exp1, widetest.v).

## Cause

vlnggen turns each port of the verilated header into a `VL_DATA(size, name, msb, lsb)` line. A port over 64 bits is declared as `VL_OUTW` with a fifth argument, which the macro cannot take. The shim also reads and writes each bit with `1 << i` on an `int`, so a port wider than 32 bits would give wrong bits even where it compiles. Verilator lists ports by storage size (8, 16 and 32 bits) and in declaration order within one size.

## Fix

The wrapper keeps din[11:0] and dout[256:0] inside and brings dout out as nine ports of 25 and 29 bits, all stored as 32-bit words, so their order is the declaration order. Every port is bit-reversed because the shim gives instance position 0 to a port's top bit. Position k in the d_cosim instance is now bit k of din or dout. The ngspice smoke test (make rtl-cosim) checks the presets, div_p, dco_en, ref_node and the complements at their positions.
