netlist reader deck

X1 inp inn op on tail vcc 0 pair
X2 op lvl vdd 0 level
Vcc vcc 0 1.5
.end
