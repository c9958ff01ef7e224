+ vss sg13_lv_nmos w=0.5u l=0.13u
.subckt inv y a vdd vss
.ends inv
