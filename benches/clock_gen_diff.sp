Differential clock generator: phase timing into the loads of both halves
.param fs_period=100n

* Device under test
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 clock_gen_diff

* Both halves' switches, inputs and outputs at common mode
* Their gate charge is what the phases drive, so the switches themselves stand for it.
.include ip/bootstrap_switch.spice
.include ip/sampling_switches.spice
Xinputp vcm topp phi1 phi1b vdd 0 bootstrap_switch
Xinputn vcm topn phi1 phi1b vdd 0 bootstrap_switch
Xsamplep topp xp vcm phi1e phi1eb phi2 phi2b vdd 0 sampling_switches
Xsamplen topn xn vcm phi1e phi1eb phi2 phi2b vdd 0 sampling_switches
Rxp xp vcm 1k
Rxn xn vcm 1k

* Gates of the op-amp's refresh switches, eight of each kind on every phase pair
* Their channels sit at the common mode, as in opamp_fd, so the gate charge follows the bias.
XR1 vcm phi1 vcm 0 sg13_hv_nmos w=8u l=0.6u ng=8
XR1B vcm phi1b vcm vdd sg13_hv_pmos w=16u l=0.5u ng=8
XR2 vcm phi2 vcm 0 sg13_hv_nmos w=8u l=0.6u ng=8
XR2B vcm phi2b vcm vdd sg13_hv_pmos w=16u l=0.5u ng=8

* Routes to both halves
Cw_phi1 phi1 0 60f
Cw_phi1b phi1b 0 60f
Cw_phi1e phi1e 0 60f
Cw_phi1eb phi1eb 0 60f
Cw_phi2 phi2 0 60f
Cw_phi2b phi2b 0 60f

* Supply, common mode and clock
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n {fs_period})
Rclk clk_source clk 50

.control
tran 20p 400n
write clock_gen.raw v(clk) v(vdd) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b)
.endc
.end
