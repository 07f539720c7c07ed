Bias start-up: supply ramp on the bias block alone
.param tramp=1u
.param ramp_start={tramp > 0 ? 0 : vdd} ramp_end={max(tramp, 1p)}

* Device under test
Xbias vbp vdd 0 bias

* Op-amp bias line: filter and the gates of its current sources
XRF vbp vbpf 0 rppd w=1u l=38.5u b=0
XCF1 vbpf vdd cap_cmim w=75u l=75u
XCF2 vbpf vdd cap_cmim w=75u l=75u
XLOAD 0 vbpf vdd vdd sg13_hv_pmos w=920u l=1u ng=92
Cw_vbp vbp 0 20f

* Supply ramp
Vdd vdd 0 PWL(0 {ramp_start} {ramp_end} {vdd})

* Start every run from the zero-current state
* With the ramp at zero length the run starts at full supply with both PMOS gate lines at vdd.
.ic v(vbp)={ramp_start} v(vbpf)={ramp_start} v(xbias.vbn)=0 v(xbias.sense)=0

* Copies of the reference and start-up devices, read through their drains
* Their gates and drains follow the block's nodes, so they carry the same currents as XMREF and
* XMST without loading the block.
Eref_gate ref_gate 0 vbp 0 1
Vref_sense ref_gate ref_drain 0
XREF ref_drain ref_gate vdd vdd sg13_hv_pmos w=20u l=1u ng=2
Einj_gate inj_gate 0 xbias.sense 0 1
Einj_drain inj_node 0 xbias.vbn 0 1
Vinj_sense inj_node inj_drain 0
XINJ inj_drain inj_gate vdd vdd sg13_hv_pmos w=2u l=1u

* Transient at the largest step that leaves the figures unchanged
.param max_step=2n
.tran 2n {ramp_end + 10u} 0 {max_step}

.control
save i(Vref_sense) i(Vinj_sense)
run
let reference = abs(i(Vref_sense))
let injection = abs(i(Vinj_sense))
wrdata startup.txt reference injection
.endc
.end
