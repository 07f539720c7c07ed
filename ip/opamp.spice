* Two-stage Miller op-amp
.subckt opamp inp inn out vbp vdd vss

* bias line filter
XRF vbp vbpf vss rppd w=1u l=38.5u b=0                 ; 10 kohm, keeps bias start-up under 5 us
XCF1 vbpf vdd cap_cmim w=75u l=75u                     ; 8.4 pF, two units hold the slewing kick near 3 mV
XCF2 vbpf vdd cap_cmim w=75u l=75u                     ; 8.4 pF

* input pair and mirror load
XM5 tail vbpf vdd vdd sg13_hv_pmos w=300u l=1u ng=30   ; 15 bias units, 300 uA
XM1 mirror inn tail vdd sg13_hv_pmos w=250u l=0.5u ng=25 ; gm 1.76 mS at 150 uA, moderate inversion
XM2 n1 inp tail vdd sg13_hv_pmos w=250u l=0.5u ng=25   ; matches XM1
XM3 mirror mirror vss vss sg13_hv_nmos w=20u l=1u ng=4 ; gm3/gm1 0.42, strong inversion for low noise
XM4 n1 mirror vss vss sg13_hv_nmos w=20u l=1u ng=4     ; matches XM3

* second stage
XM6 out n1 vss vss sg13_hv_nmos w=80.1u l=1u ng=30     ; 4 times XM3 W/L, so 600 uA at Vgs3
XM7 out vbpf vdd vdd sg13_hv_pmos w=600u l=1u ng=60    ; 30 bias units, 600 uA
XCO out vss cap_cmim w=42u l=42u                       ; 2.6 pF, narrows the hold noise bandwidth

* nulling transistor replica
XM12 gatez vbpf vdd vdd sg13_hv_pmos w=20u l=1u ng=2   ; one bias unit, 20 uA
XM10 gatez gatez replica vss sg13_hv_nmos w=2u l=1u ng=1 ; W/L 2, sets the XMZ overdrive
XM11 replica replica vss vss sg13_hv_nmos w=2.67u l=1u ng=1 ; one XM6 finger, 20 uA at the XM6 density

* n1 clamp
XM13 clampg vbpf vdd vdd sg13_hv_pmos w=20u l=1u ng=2  ; one bias unit, 20 uA
XM14 clampg clampg clampmid vss sg13_hv_nmos w=8u l=1u ng=4 ; four XM16 widths, so XM16 leaks under 0.1 dB of gain at ss_hot
XM15 clampmid clampmid vss vss sg13_hv_nmos w=42.72u l=1u ng=8 ; 16 XM11 widths, about 0.27 V under XM6's gate
XM16 vdd clampg n1 vss sg13_hv_nmos w=2u l=1u ng=1     ; stops n1 near 0.55 V while XM6 is cut off in slewing

* compensation
XMZ zc gatez n1 vss sg13_hv_nmos w=30u l=1u ng=15      ; triode, XM10 finger width, Rz*gm6 1.86 at every corner
XCC1 zc out cap_cmim w=20.4u l=20.4u                   ; six 0.62 pF units make Cc 3.75 pF
XCC2 zc out cap_cmim w=20.4u l=20.4u
XCC3 zc out cap_cmim w=20.4u l=20.4u
XCC4 zc out cap_cmim w=20.4u l=20.4u
XCC5 zc out cap_cmim w=20.4u l=20.4u
XCC6 zc out cap_cmim w=20.4u l=20.4u

.ends opamp
