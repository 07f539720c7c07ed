Differential power-up: supply ramp with the clock and the inputs running
.param fs_period=100n level=0.8 tramp=10u

* Device under test
.include ip/daetrackhold_diff.spice
Xdut vinp vinn vcm clk voutp voutn vdd 0 daetrackhold_diff
XCLP voutp 0 cap_cmim w=25.8u l=25.8u
XCLN voutn 0 cap_cmim w=25.8u l=25.8u

* Supply ramp from 0 V, with vcm, the inputs and the clock present from the start
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n {fs_period})
Rclk clk_source clk 50
Vinp inp_source 0 {1.65 + level / 2}
Rinp inp_source vinp 50
Vinn inn_source 0 {1.65 - level / 2}
Rinn inn_source vinn 50

* Transient from the unpowered state, ten holds after the ramp
* A 1 ns largest step stopped at ff_cold during the ramp with "timestep too small".
.param max_step=0.5n
.tran 0.1n {tramp + 1.06u} 0 {max_step} uic

.control
save v(voutp) v(voutn) v(vinp) v(vinn) v(vcm)
run
wrdata diff_powerup.txt v(voutp) v(voutn) v(vinp) v(vinn) v(vcm)
.endc
.end
