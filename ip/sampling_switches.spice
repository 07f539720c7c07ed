* Sampling capacitor and switches
.subckt sampling_switches top x out phi1e phi1eb phi2 phi2b vdd vss

* Sampling capacitor
XCS1 x top cap_cmim w=20.4u l=20.4u   ; 0.625 pF unit of the 2.5 pF Cs
XCS2 x top cap_cmim w=20.4u l=20.4u   ; 0.625 pF unit of the 2.5 pF Cs
XCS3 x top cap_cmim w=20.4u l=20.4u   ; 0.625 pF unit of the 2.5 pF Cs
XCS4 x top cap_cmim w=20.4u l=20.4u   ; 0.625 pF unit of the 2.5 pF Cs

* Bottom-plate switch
XMBN x phi1e out vss sg13_hv_nmos w=24u l=0.6u ng=4   ; with XMBP, 272 ohm at vcm at ss_hot
XMBP x phi1eb out vdd sg13_hv_pmos w=70u l=0.5u ng=10  ; 2.4 times the W*L of XMBN, which centres the extracted pedestal over the corners

* Feedback switch
XMFN top phi2 out vss sg13_hv_nmos w=20u l=0.6u ng=4   ; carries the low half of the swing
XMFP top phi2b out vdd sg13_hv_pmos w=40u l=0.5u ng=4   ; alone above 2 V, so the worst case is 440 ohm at ss_hot

.ends sampling_switches
