# TDC threshold moved with the previous count

## Seen
The full typical sweep (tt, schematic, sweep points in alternating order) put t0 at 35 ps, while a short run with another order put it near 48 ps. A run of 40 ps comparisons after 0 ps and after 400 ps comparisons (tt) gave m = 0 and m = 1, so the count near a threshold followed the previous count.

## Cause
The slave transmission gate opens on the same sample edge that closes the master. When the master is still near its trip point, the charge on the slave node, which holds the previous value, is shared onto the master's output and tips the master toward the old value.

## Fix
An inverter was placed between the master and the slave, and the flop output moved to an inverter after the slave. The same history run then gave one result for every order, with t0 between 48 and 53 ps at tt. Each flop now has 20 devices.
