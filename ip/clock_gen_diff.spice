* Differential clock generator
* The clock_gen circuit with its input stage, delay pair, gates and output inverters sized to drive both halves
.subckt clock_gen_diff clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* Every device here sees the full supply, 3.6 V at ff_cold, which is 0.3 V above the
* kit's VGS rating. This rating exception is imposed by the supply range.

* early phase split
XINVE_N early_a clk vss vss sg13_hv_nmos w=12u l=0.6u ng=4             ; drives the phi1e inverter of both halves and the delay pair
XINVE_P early_a clk vdd vdd sg13_hv_pmos w=30u l=0.5u ng=4             ; P/N 2.5 balances the edges
XPASSE_N early_b vdd clk vss sg13_hv_nmos w=12u l=0.6u ng=4            ; on TG matches the XINVE delay
XPASSE_P early_b vss clk vdd sg13_hv_pmos w=30u l=0.5u ng=4            ; on TG matches the XINVE delay
XKEEPE_AN early_b early_a vss vss sg13_hv_nmos w=0.4u l=0.6u      ; weak, only aligns the pair
XKEEPE_AP early_b early_a vdd vdd sg13_hv_pmos w=1u l=0.5u        ; weak, only aligns the pair
XKEEPE_BN early_a early_b vss vss sg13_hv_nmos w=0.4u l=0.6u      ; weak, only aligns the pair
XKEEPE_BP early_a early_b vdd vdd sg13_hv_pmos w=1u l=0.5u        ; weak, only aligns the pair

* early phase drivers
XINVP1E_N phi1e early_a vss vss sg13_hv_nmos w=18u l=0.6u ng=6     ; two bottom-plate TGs and 60 fF of route
XINVP1E_P phi1e early_a vdd vdd sg13_hv_pmos w=45u l=0.5u ng=9     ; two bottom-plate TGs and 60 fF of route
XINVP1EB_N phi1eb early_b vss vss sg13_hv_nmos w=18u l=0.6u ng=6   ; two bottom-plate TGs and 60 fF of route
XINVP1EB_P phi1eb early_b vdd vdd sg13_hv_pmos w=45u l=0.5u ng=9   ; two bottom-plate TGs and 60 fF of route

* Size XDLYA and XDLYB for the phi1e lead. A larger width shortens the lead at
* ff_cold, and a smaller one lengthens clk to the last phase at ss_hot.

* delayed clock pair
XDLYA_N late early_a vss vss sg13_hv_nmos w=1.75u l=0.6u         ; sets the phi1e lead against the wider gates
XDLYA_P late early_a vdd vdd sg13_hv_pmos w=4.4u l=0.5u          ; sets the phi1e lead against the wider gates
XDLYB_N late_b early_b vss vss sg13_hv_nmos w=1.75u l=0.6u       ; sets the phi1e lead against the wider gates
XDLYB_P late_b early_b vdd vdd sg13_hv_pmos w=4.4u l=0.5u        ; sets the phi1e lead against the wider gates

* phi1 gates
* The feedback phase arrives last, so it drives the series device next to the output. On
* the device next to the rail its edge coupled into the floating stack node and drove it
* 0.38 V beyond the rail. XSTACK holds each stack node on its rail while its pair is off.
XNAND1_NA start1_n phi2b stack1_n vss sg13_hv_nmos w=3.2u l=0.6u  ; series pair into the larger phi1 inverter, sets the phi2 to phi1 gap
XNAND1_NB stack1_n late vss vss sg13_hv_nmos w=3.2u l=0.6u        ; series pair into the larger phi1 inverter, sets the phi2 to phi1 gap
XNAND1_PA start1_n late vdd vdd sg13_hv_pmos w=11u l=0.5u         ; fast release at the end of track
XNAND1_PB start1_n phi2b vdd vdd sg13_hv_pmos w=1.5u l=0.5u       ; small, so phi2b couples little into start1_n
XNOR1_NA start1_p late_b vss vss sg13_hv_nmos w=4.4u l=0.6u       ; fast release at the end of track
XNOR1_NB start1_p phi2 vss vss sg13_hv_nmos w=0.6u l=0.6u         ; small, so phi2 couples little into start1_p
XNOR1_PA stack1_p late_b vdd vdd sg13_hv_pmos w=8u l=0.5u         ; series pair matched to the NAND fall
XNOR1_PB start1_p phi2 stack1_p vdd sg13_hv_pmos w=8u l=0.5u      ; series pair matched to the NAND fall
XSTACK1_N stack1_n phi2 vss vss sg13_hv_nmos w=0.4u l=0.6u         ; holds the stack node in hold
XSTACK1_P stack1_p phi2b vdd vdd sg13_hv_pmos w=1u l=0.5u          ; holds the stack node in hold
XKEEP1_AN start1_p start1_n vss vss sg13_hv_nmos w=0.4u l=0.6u      ; weak, only aligns the pair
XKEEP1_AP start1_p start1_n vdd vdd sg13_hv_pmos w=1u l=0.5u        ; weak, only aligns the pair
XKEEP1_BN start1_n start1_p vss vss sg13_hv_nmos w=0.4u l=0.6u      ; weak, only aligns the pair
XKEEP1_BP start1_n start1_p vdd vdd sg13_hv_pmos w=1u l=0.5u        ; weak, only aligns the pair

* phi1 drivers
XINVP1_N phi1 start1_n vss vss sg13_hv_nmos w=10u l=0.6u ng=2       ; two bootstrap switches, refresh switches and 60 fF of route, wider so that phi1 falls well ahead of phi2 at ff_cold
XINVP1_P phi1 start1_n vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4       ; two bootstrap switches, refresh switches and 60 fF of route
XINVP1B_N phi1b start1_p vss vss sg13_hv_nmos w=8u l=0.6u ng=2      ; two bootstrap switches, refresh switches and 60 fF of route
XINVP1B_P phi1b start1_p vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4     ; two bootstrap switches, refresh switches and 60 fF of route

* phi2 gates
XNAND2_NA start2_n phi1b stack2_n vss sg13_hv_nmos w=3.2u l=0.6u  ; series pair into the larger phi2 inverter, sets the phi1 to phi2 gap
XNAND2_NB stack2_n late_b vss vss sg13_hv_nmos w=3.2u l=0.6u      ; series pair into the larger phi2 inverter, sets the phi1 to phi2 gap
XNAND2_PA start2_n late_b vdd vdd sg13_hv_pmos w=11u l=0.5u       ; fast release at the end of hold
XNAND2_PB start2_n phi1b vdd vdd sg13_hv_pmos w=1.5u l=0.5u       ; small, so phi1b couples little into start2_n
XNOR2_NA start2_p late vss vss sg13_hv_nmos w=4.4u l=0.6u         ; fast release at the end of hold
XNOR2_NB start2_p phi1 vss vss sg13_hv_nmos w=0.6u l=0.6u         ; small, so phi1 couples little into start2_p
XNOR2_PA stack2_p late vdd vdd sg13_hv_pmos w=8u l=0.5u           ; series pair matched to the NAND fall
XNOR2_PB start2_p phi1 stack2_p vdd sg13_hv_pmos w=8u l=0.5u      ; series pair matched to the NAND fall
XSTACK2_N stack2_n phi1 vss vss sg13_hv_nmos w=0.4u l=0.6u         ; holds the stack node in track
XSTACK2_P stack2_p phi1b vdd vdd sg13_hv_pmos w=1u l=0.5u          ; holds the stack node in track
XKEEP2_AN start2_p start2_n vss vss sg13_hv_nmos w=0.4u l=0.6u      ; weak, only aligns the pair
XKEEP2_AP start2_p start2_n vdd vdd sg13_hv_pmos w=1u l=0.5u        ; weak, only aligns the pair
XKEEP2_BN start2_n start2_p vss vss sg13_hv_nmos w=0.4u l=0.6u      ; weak, only aligns the pair
XKEEP2_BP start2_n start2_p vdd vdd sg13_hv_pmos w=1u l=0.5u        ; weak, only aligns the pair

* phi2 drivers
XINVP2_N phi2 start2_n vss vss sg13_hv_nmos w=8u l=0.6u ng=2       ; two feedback TGs, refresh switches and 60 fF of route
XINVP2_P phi2 start2_n vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4      ; two feedback TGs, refresh switches and 60 fF of route
XINVP2B_N phi2b start2_p vss vss sg13_hv_nmos w=8u l=0.6u ng=2     ; two feedback TGs, refresh switches and 60 fF of route
XINVP2B_P phi2b start2_p vdd vdd sg13_hv_pmos w=24u l=0.5u ng=4    ; two feedback TGs, refresh switches and 60 fF of route, wider because its rise starts phi1

.ends clock_gen_diff
