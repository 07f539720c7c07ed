* Pair with a load
.subckt pair in out bias vdd vss
XM1 out in tail vss sg13_hv_nmos w=4u l=1u ng=2
XM2 tail bias vss vss sg13_hv_nmos w=4u l=2u ng=1
XM3 tail bias vss vss sg13_hv_nmos w=4u l=1u ng=1
Xload out vdd load
.ends pair
