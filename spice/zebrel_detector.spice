* Zebrel detector channel

.subckt zebrel_detector vdd vss a b bb t0 t1 t2 t3 t4 t5 t6 t7 toggle

* Decide the sign
xarbiter vdd vss a b bb zebrel_arbiter

* Count the magnitude and flip the toggle
xtdc vdd vss a b t0 t1 t2 t3 t4 t5 t6 t7 toggle zebrel_tdc

.ends zebrel_detector
