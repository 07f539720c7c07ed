* Constant-gm bias
.subckt bias vbp vdd vss

* beta multiplier core
XM1 vbn vbn vss vss sg13_hv_nmos w=5u l=2u ng=1        ; W/L 2.5, gm near 0.1 mS at 20 uA
XM2 vbp vbn rs vss sg13_hv_nmos w=20u l=2u ng=4        ; K = 4, four fingers of the XM1 size
XRS rs vss vss rppd w=1u l=33.2u b=0                   ; about 8.7 kohm, sets 20 uA at tt
XMREF vbp vbp vdd vdd sg13_hv_pmos w=20u l=1u ng=2     ; reference unit, the op-amp mirrors this size
XM4 vbn vbp vdd vdd sg13_hv_pmos w=20u l=1u ng=2       ; same unit as XMREF

* start-up detector
XMS1 sense vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1     ; quarter unit, trips near 6 uA of reference
XMS2 sense vdd vss vss sg13_hv_nmos w=0.5u l=100u ng=1 ; pull-down of 0.9 to 2.4 uA

* Inject into vbn only while sense is low, which holds only while vbp sits near vdd.
XMST vbn sense vdd vdd sg13_hv_pmos w=2u l=1u ng=1     ; about 100 uA while injecting

.ends bias
