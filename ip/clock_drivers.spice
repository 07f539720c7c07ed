* Final clock drivers for the differential track-and-hold
.subckt clock_drivers gen1 gen1b gen1e gen1eb gen2 gen2b phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* Drive each phase from the complement of the generator's phase, so one
* inverter adds the only delay and the generator's gaps pass through.

* track phase
XINV1_N phi1 gen1b vss vss sg13_hv_nmos w=8u l=0.6u ng=2      ; two bootstrap switches, the refresh switches and 60 fF of route
XINV1_P phi1 gen1b vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4     ; P/N 2.5 balances the edges
XINV1B_N phi1b gen1 vss vss sg13_hv_nmos w=8u l=0.6u ng=2
XINV1B_P phi1b gen1 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4

* early phase
XINV1E_N phi1e gen1eb vss vss sg13_hv_nmos w=18u l=0.6u ng=6  ; two bottom-plate switches and 60 fF of route
XINV1E_P phi1e gen1eb vdd vdd sg13_hv_pmos w=45u l=0.5u ng=9
XINV1EB_N phi1eb gen1e vss vss sg13_hv_nmos w=18u l=0.6u ng=6
XINV1EB_P phi1eb gen1e vdd vdd sg13_hv_pmos w=45u l=0.5u ng=9

* hold phase
* The phi1 and phi2 inverters are the fastest size at ss_hot: wider ones load the
* generator's outputs, narrower ones slow their own edges.
XINV2_N phi2 gen2b vss vss sg13_hv_nmos w=8u l=0.6u ng=2      ; two feedback switches, the refresh switches and 60 fF of route
XINV2_P phi2 gen2b vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4
XINV2B_N phi2b gen2 vss vss sg13_hv_nmos w=8u l=0.6u ng=2
XINV2B_P phi2b gen2 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4

.ends clock_drivers
