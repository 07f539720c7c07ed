* Fully differential two-stage Miller op-amp
.subckt opamp_fd inp inn outp outn sensep sensen cmfb cmmid cmgate vcm phi1 phi1b phi2 phi2b vbp vdd vss

* bias line filter
XRF vbp vbpf vss rppd w=1u l=38.5u b=0                 ; 10 kohm, as in the single-ended op-amp
XCF1 vbpf vdd cap_cmim w=75u l=75u                     ; 8.4 pF
XCF2 vbpf vdd cap_cmim w=75u l=75u                     ; 8.4 pF

* tail bias
* The tail runs at a third of the bias unit's current density, so its own diode sets its gate.
* With the input common mode 0.1 V under vcm at ss_hot, 3.0 V, it has 0.31 V across it.
XM19 tailg gatez tailc vss sg13_hv_nmos w=2u l=1u ng=1  ; copies XM10, holds XM18's drain at the replica's level
XM18 tailc replica vss vss sg13_hv_nmos w=2.67u l=1u ng=1 ; copies XM11, 20 uA
XM17 tailg tailg vdd vdd sg13_hv_pmos w=60u l=1u ng=6  ; three bias-unit widths at 20 uA

* tail gate bypass
* Each phase edge moves the tail node and kicks the gate through XM5's overlap. Alone, the
* diode took about 40 ns to recover and left the output common mode up to 17 mV off at the read.
XCT1 tailg vdd cap_cmim w=75u l=75u                    ; 8.4 pF, the kicks average out over a period
XCT2 tailg vdd cap_cmim w=75u l=75u                    ; 8.4 pF

* input pair, n-well on the tail for headroom
XM5 tail tailg vdd vdd sg13_hv_pmos w=1800u l=1u ng=180 ; 30 XM17 units, 600 uA, so each Cc slews at I5/2; Vdsat near 0.17 V at ss_hot
XM1 n1n inn tail tail sg13_hv_pmos w=125u l=0.5u ng=25 ; 300 uA, gm near the single-ended pair's at more overdrive
XM2 n1p inp tail tail sg13_hv_pmos w=125u l=0.5u ng=25 ; matches XM1

* current-source loads, diodes for the common mode only
XM3 n1n cmgate vss vss sg13_hv_nmos w=40u l=1u ng=8    ; 300 uA at the XM6 current density
XM4 n1p cmgate vss vss sg13_hv_nmos w=40u l=1u ng=8    ; matches XM3

* first-stage common-mode sense
* The pins cmmid and cmgate are joined outside, so that a bench can break this loop.
XRSN n1n cmmid vss rhigh w=0.5u l=170u b=0             ; 500 kohm, 15 times rds1 || rds3
XRSP n1p cmmid vss rhigh w=0.5u l=170u b=0             ; matches XRSN
XCSN n1n cmmid cap_cmim w=18.2u l=18.2u                ; 0.5 pF, keeps this loop's pole above the crossover
XCSP n1p cmmid cap_cmim w=18.2u l=18.2u                ; matches XCSN

* second stages, both source halves under common-mode control
XM6P outp n1p vss vss sg13_hv_nmos w=74.76u l=1u ng=28 ; 28 XM11 fingers, 560 uA at Vgs3 and 600 uA at its higher Vds
XM6N outn n1n vss vss sg13_hv_nmos w=74.76u l=1u ng=28 ; matches XM6P
* Keep no half of the source fixed. With a fixed half, an input common mode
* near vdd cuts off the pair, n1 falls to its clamp and the fixed half holds both outputs at vdd.
XM7P outp cmfb vdd vdd sg13_hv_pmos w=300u l=1u ng=30  ; 15 bias units, 300 uA at vbpf
XM7N outn cmfb vdd vdd sg13_hv_pmos w=300u l=1u ng=30  ; matches XM7P
XM8P outp cmfb vdd vdd sg13_hv_pmos w=112.5u l=0.5u ng=30 ; short for gm over gate charge, narrowed to 300 uA at vbpf
XM8N outn cmfb vdd vdd sg13_hv_pmos w=112.5u l=0.5u ng=30 ; matches XM8P
XCOD outp outn cap_cmim w=25.2u l=25.2u                ; 0.95 pF across the outputs, 1.9 pF to each for the difference and none for the common mode

* nulling transistor replica, one for both halves
XM12 gatez vbpf vdd vdd sg13_hv_pmos w=20u l=1u ng=2   ; one bias unit, 20 uA
XM10 gatez gatez replica vss sg13_hv_nmos w=2u l=1u ng=1 ; W/L 2, sets the XMZ overdrive
XM11 replica replica vss vss sg13_hv_nmos w=2.67u l=1u ng=1 ; one XM6 finger, 20 uA at the XM6 density

* n1 clamps
XM13 clampg vbpf vdd vdd sg13_hv_pmos w=20u l=1u ng=2  ; one bias unit, 20 uA
XM14 clampg clampg clampmid vss sg13_hv_nmos w=8u l=1u ng=4 ; four XM16 widths
XM15 clampmid clampmid vss vss sg13_hv_nmos w=42.72u l=1u ng=8 ; 16 XM11 widths, about 0.27 V under XM6's gate
XM16P vdd clampg n1p vss sg13_hv_nmos w=2u l=1u ng=1   ; stops n1p near 0.55 V while XM6P is cut off in slewing
XM16N vdd clampg n1n vss sg13_hv_nmos w=2u l=1u ng=1   ; matches XM16P

* compensation, half p
XMZP zcp gatez n1p vss sg13_hv_nmos w=30u l=1u ng=15   ; triode, Rz*gm6 near 1.9 at every corner
XCCP1 zcp outp cap_cmim w=20.4u l=20.4u                ; six 0.62 pF units make Cc 3.75 pF
XCCP2 zcp outp cap_cmim w=20.4u l=20.4u
XCCP3 zcp outp cap_cmim w=20.4u l=20.4u
XCCP4 zcp outp cap_cmim w=20.4u l=20.4u
XCCP5 zcp outp cap_cmim w=20.4u l=20.4u
XCCP6 zcp outp cap_cmim w=20.4u l=20.4u

* compensation, half n
XMZN zcn gatez n1n vss sg13_hv_nmos w=30u l=1u ng=15   ; matches XMZP
XCCN1 zcn outn cap_cmim w=20.4u l=20.4u
XCCN2 zcn outn cap_cmim w=20.4u l=20.4u
XCCN3 zcn outn cap_cmim w=20.4u l=20.4u
XCCN4 zcn outn cap_cmim w=20.4u l=20.4u
XCCN5 zcn outn cap_cmim w=20.4u l=20.4u
XCCN6 zcn outn cap_cmim w=20.4u l=20.4u

* output common-mode sense
* Output common mode up raises cmfb, which lowers I7 and pulls both outputs down.
XCMSP sensep cmfb cap_cmim w=18.2u l=18.2u             ; 0.5 pF
XCMSN sensen cmfb cap_cmim w=18.2u l=18.2u             ; matches XCMSP

* refresh capacitors
* Set a charges to vcm - vbpf in track and joins sense and cmfb in hold, set b the other way.
XCRAP rap rapb cap_cmim w=12.9u l=12.9u                ; 0.25 pF, a quarter of the sense capacitance
XCRAN ran ranb cap_cmim w=12.9u l=12.9u
XCRBP rbp rbpb cap_cmim w=12.9u l=12.9u
XCRBN rbn rbnb cap_cmim w=12.9u l=12.9u

* refresh switches, set a
XSA1N rap phi1 vcm vss sg13_hv_nmos w=1u l=0.6u        ; small, charge injection is common mode
XSA1P rap phi1b vcm vdd sg13_hv_pmos w=2u l=0.5u
XSA2N rapb phi1 vbpf vss sg13_hv_nmos w=1u l=0.6u
XSA2P rapb phi1b vbpf vdd sg13_hv_pmos w=2u l=0.5u
XSA3N ran phi1 vcm vss sg13_hv_nmos w=1u l=0.6u
XSA3P ran phi1b vcm vdd sg13_hv_pmos w=2u l=0.5u
XSA4N ranb phi1 vbpf vss sg13_hv_nmos w=1u l=0.6u
XSA4P ranb phi1b vbpf vdd sg13_hv_pmos w=2u l=0.5u
XSA5N rap phi2 sensep vss sg13_hv_nmos w=1u l=0.6u
XSA5P rap phi2b sensep vdd sg13_hv_pmos w=2u l=0.5u
XSA6N rapb phi2 cmfb vss sg13_hv_nmos w=1u l=0.6u
XSA6P rapb phi2b cmfb vdd sg13_hv_pmos w=2u l=0.5u
XSA7N ran phi2 sensen vss sg13_hv_nmos w=1u l=0.6u
XSA7P ran phi2b sensen vdd sg13_hv_pmos w=2u l=0.5u
XSA8N ranb phi2 cmfb vss sg13_hv_nmos w=1u l=0.6u
XSA8P ranb phi2b cmfb vdd sg13_hv_pmos w=2u l=0.5u

* refresh switches, set b
XSB1N rbp phi2 vcm vss sg13_hv_nmos w=1u l=0.6u
XSB1P rbp phi2b vcm vdd sg13_hv_pmos w=2u l=0.5u
XSB2N rbpb phi2 vbpf vss sg13_hv_nmos w=1u l=0.6u
XSB2P rbpb phi2b vbpf vdd sg13_hv_pmos w=2u l=0.5u
XSB3N rbn phi2 vcm vss sg13_hv_nmos w=1u l=0.6u
XSB3P rbn phi2b vcm vdd sg13_hv_pmos w=2u l=0.5u
XSB4N rbnb phi2 vbpf vss sg13_hv_nmos w=1u l=0.6u
XSB4P rbnb phi2b vbpf vdd sg13_hv_pmos w=2u l=0.5u
XSB5N rbp phi1 sensep vss sg13_hv_nmos w=1u l=0.6u
XSB5P rbp phi1b sensep vdd sg13_hv_pmos w=2u l=0.5u
XSB6N rbpb phi1 cmfb vss sg13_hv_nmos w=1u l=0.6u
XSB6P rbpb phi1b cmfb vdd sg13_hv_pmos w=2u l=0.5u
XSB7N rbn phi1 sensen vss sg13_hv_nmos w=1u l=0.6u
XSB7P rbn phi1b sensen vdd sg13_hv_pmos w=2u l=0.5u
XSB8N rbnb phi1 cmfb vss sg13_hv_nmos w=1u l=0.6u
XSB8P rbnb phi1b cmfb vdd sg13_hv_pmos w=2u l=0.5u

.ends opamp_fd
