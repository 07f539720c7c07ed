Supply gain of the op-amp loop in track and hold
.param vcm_level=1.65
.param ac_amp=1 ac_bias=1 ac_input=1 ac_clock=1

* Blocks of the core, each group on its own supply
.include ip/daetrackhold.spice
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd_clock 0 clock_gen
Xinput vin top phi1 phi1b vdd_input 0 bootstrap_switch
Xsample top x vout phi1e phi1eb phi2 phi2b vdd_clock 0 sampling_switches
Xamp vcm x vout vbp vdd_amp 0 opamp
Xbias vbp vdd_bias 0 bias
XCL vout 0 cap_cmim w=25.8u l=25.8u

* Supplies, with a unit AC ripple where a group's share is 1
Vamp vdd_amp 0 DC {vdd} AC {ac_amp}
Vbias vdd_bias 0 DC {vdd} AC {ac_bias}
Vinput vdd_input 0 DC {vdd} AC {ac_input}
Vclock vdd_clock 0 DC {vdd} AC {ac_clock}

* Common mode, clock and input
Vcm cm_source 0 {vcm_level}
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
Vin in_source 0 DC {vcm_level}
Rin in_source vin 50

* Close the hold-phase DC loop from x to vout at common mode
* Both fixtures are open at the ripple frequencies, as in the noise testbench.
Lfix x vout 1e6

* Hold the boosted gate at its track level, discharged at first
Lgate xinput.boost gate_fix 1e6
Vgate gate_fix 0 0

.control
* Find the boosted gate level in track
tran 0.1n 380n
meas tran boost_level find v(xinput.boost) at=375n
set boost = "$&boost_level"
let supply = @vamp[dc]
set supply = "$&supply"

* Hold phase: ripple at the output, with the charge on Cs fixed
alter @vclk[pulse] = [ 0 0 0 200p 200p 49.8n 100n ]
op
let vout_op = v(vout)
echo "operating point hold: vout $&vout_op target 1.65"
ac dec 40 100k 100meg
let hold = v(vout)
let vbp_hold = v(vdd_amp) - v(xamp.vbpf)
let tail_hold = v(xamp.tail)
let x_hold = v(x)

* Track phase: ripple stored across Cs
alter vgate dc = $boost
alter @vclk[pulse] = [ $supply $supply 0 200p 200p 49.8n 100n ]
op
let vout_op = v(vout)
let ms_vgs = v(xinput.boost) - v(vin)
echo "operating point track: vout $&vout_op target 1.65 ms_vgs $&ms_vgs"
ac dec 40 100k 100meg
let stored = v(top) - v(x)
let track_x = v(x)

* Read both phases at the two ripple frequencies
let hold_db = db(ac1.hold)
let stored_db = db(stored)
let track_db = db(track_x)
let vbp_db = db(ac1.vbp_hold)
let tail_db = db(ac1.tail_hold)
let x_db = db(ac1.x_hold)
meas ac hold_1m find hold_db at=1.09375meg
meas ac hold_4m find hold_db at=4.0625meg
meas ac stored_1m find stored_db at=1.09375meg
meas ac stored_4m find stored_db at=4.0625meg
meas ac track_x_1m find track_db at=1.09375meg
meas ac track_x_4m find track_db at=4.0625meg
meas ac vbp_1m find vbp_db at=1.09375meg
meas ac vbp_4m find vbp_db at=4.0625meg
meas ac tail_1m find tail_db at=1.09375meg
meas ac x_hold_1m find x_db at=1.09375meg
meas ac low_hold find hold_db at=100k
meas ac low_stored find stored_db at=100k
.endc
.end
