* Zebrel feedback divider

.subckt zebrel_divider vdd vss fin p0 p1 p2 out half

* Chain of 2/3 cells, N = 8 + 4 p2 + 2 p1 + p0
x0 vdd vss fin f1 mod1 mod0 p0 zebrel_div23
x1 vdd vss f1 f2 mod2 mod1 p1 zebrel_div23
x2 vdd vss f2 out vdd mod2 p2 zebrel_div23

* Half rate clock for the band counter
xhalf vdd vss out half zebrel_half
.ends zebrel_divider
