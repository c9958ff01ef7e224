.subckt bad a vss
Xq a vss vss vss npn13G2V
.ends bad
