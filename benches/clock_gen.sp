Clock generator: phase order into the switch loads
.param fs_period=100n

* Device under test
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 clock_gen

* Gate loads of the bootstrap switch and the two transmission gates
XL1 phi1 0 cap_cmim w=10.6u l=10.6u
XL1B phi1b 0 cap_cmim w=10.6u l=10.6u
XL1E phi1e 0 cap_cmim w=13.4u l=13.4u
XL1EB phi1eb 0 cap_cmim w=13.4u l=13.4u
XL2 phi2 0 cap_cmim w=13.4u l=13.4u
XL2B phi2b 0 cap_cmim w=13.4u l=13.4u

* Supply and clock
Vdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n {fs_period})
Rclk clk_source clk 50

.control
tran 20p 400n
write clock_gen.raw v(clk) v(vdd) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b)
.endc
.end
