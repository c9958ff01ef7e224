netlist reader deck without a checked block

Vcc vcc 0 1.5
R1 vcc 0 1k
.end
