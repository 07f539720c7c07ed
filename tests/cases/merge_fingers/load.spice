* Load
.subckt load out vdd
XM4 mid vdd out vdd sg13_hv_pmos w=3u l=0.5u ng=1
.ends load
