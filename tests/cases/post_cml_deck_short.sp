netlist reader deck with a short instance

X1 inp inn op on tail 0 pair
.end
