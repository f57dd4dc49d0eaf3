* Zebrel bench loads

* Local clock tree
* 10 x 10 um of MIM gives the 200 fF at the far end of the tree that the output buffer drives.
.subckt zebrel_tree_load clk_out vss
xtree clk_out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends zebrel_tree_load

* Logic output
* About 1 kohm of kit poly stands for the output resistance of a small logic driver.
.subckt zebrel_drive in out
xr in out sky130_fd_pr__res_generic_po w=0.5 l=10
.ends zebrel_drive
