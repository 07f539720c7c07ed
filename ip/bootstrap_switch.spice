* Bootstrapped input switch
.subckt bootstrap_switch vin top phi phib vdd vss

* Input switch
XMS vin boost top vss sg13_hv_nmos w=96u l=0.6u ng=12   ; 43 ohm at ss_hot, no wider since its channel charge kicks top below ground at turn-off

* Bootstrap capacitor
XCB cbtop cbbot cap_cmim w=54u l=54u   ; 4.4 pF, about eight times the boosted-node load

* Recharge in hold
XMCHG cbtop boost vdd cbtop sg13_hv_pmos w=8u l=0.5u ng=2   ; with XMBOT, Cb is within 1 mV of vdd 40 ns into hold at ss_hot
XMBOT cbbot phib vss vss sg13_hv_nmos w=6u l=0.6u ng=2   ; pulls cbbot from vin to ground alongside XMCHG

* Boost in track
* At the rising edge of phi, XMPRE charges the boosted node from vdd through XMPROT while XMLIFT holds cbbot up. Charged from Cb alone, the node would pull the floating cbbot below ground.
XMPASS cbtop passgate boost cbtop sg13_hv_pmos w=12u l=0.5u ng=2   ; Vgs of Ms within 1 % 3.3 ns after phi rises at ss_hot
XMIN vin boost cbbot vss sg13_hv_nmos w=10u l=0.6u ng=2   ; keeps cbbot on vin through track
XMLIFT vin phi cbbot vss sg13_hv_nmos w=2u l=0.6u   ; small, so that cbtop cannot run ahead of the boosted node
XMPRE vdd phi stack vss sg13_hv_nmos w=20u l=0.6u ng=2   ; boosted node above 1.5 V within 0.5 ns
XMON passgate phi cbbot vss sg13_hv_nmos w=4u l=0.6u   ; about four times stronger than XMOFF
XMOFF cbtop boost passgate cbtop sg13_hv_pmos w=2u l=0.5u   ; weak, so that XMON wins at the start of track

* Pass-gate release
* XMPU lifts the gate of XMPASS to vdd as soon as phi falls. Without it the stack drains Cb through XMPASS, pulls vin down and drives cbbot below ground.
XMPU passgate phi vdd cbtop sg13_hv_pmos w=4u l=0.5u   ; turns XMPASS off before the boosted node falls

* Discharge stack
* The gate of XMPROT stays at vdd, so the stack node stays below vdd minus Vth and neither device carries the boosted level alone.
XMPROT boost vdd stack vss sg13_hv_nmos w=120u l=0.6u ng=24   ; wide, so that its Vds peaks at 3.27 V at ff_cold while XMDIS pulls the stack node down
XMDIS stack phib vss vss sg13_hv_nmos w=20u l=0.6u ng=4   ; Ms off within 0.5 ns of the phi fall

.ends bootstrap_switch
