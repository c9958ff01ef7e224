flattener deck

X1 o1 i1 vdd 0 buf2
Xk o2 i2 vdd 0 kit_inv
Xshort o3 i3 vdd buf2
.end
