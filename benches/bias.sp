Bias: reference current into the op-amp's bias line

* Device under test
Xbias vbp vdd 0 bias

* Op-amp bias line: filter and the gates of its current sources
XRF vbp vbpf 0 rppd w=1u l=38.5u b=0
XCF1 vbpf vdd cap_cmim w=75u l=75u
XCF2 vbpf vdd cap_cmim w=75u l=75u
XLOAD 0 vbpf vdd vdd sg13_hv_pmos w=920u l=1u ng=92
Cw_vbp vbp 0 20f

* Copy of the reference device, read through its drain
* Its gate and drain follow vbp, so it carries the reference current without loading the block.
Egate copy_gate 0 vbp 0 1
Vsense copy_gate copy_drain 0
XCOPY copy_drain copy_gate vdd vdd sg13_hv_pmos w=20u l=1u ng=2

* Supply ramp
Vdd vdd 0 PWL(0 0 1u {vdd})

.tran 5n 15u
.control
run
meas tran iref_a find i(Vsense) at=15u
if iref_a < 0
  let iref_ua = -iref_a * 1e6
else
  let iref_ua = iref_a * 1e6
end
print iref_ua
.endc
.end
