* cdac, extracted by Magic (cut down to a few capacitors)
.subckt cdac TOPP TOPN VREFP VREFN VCM VDD VSS
X0 lsbp bp3 cap_cmim l=6.5u w=6.5u
X1 TOPP bp7 cap_cmim l=6.5u w=6.5u
Cw0 TOPP VCM 2.4e-14
Cw1 TOPP VSS 1.6e-14
Cw2 TOPP bp7 4.6e-15
Cw3 TOPP lsbp 6.3e-16
Cw4 VCM lsbp 3.1e-14
Cw5 bp3 lsbp 6.1e-15
Cw6 TOPN VCM 2.5e-14
Cw7 TOPN lsbn 6.3e-16
Cw8 VCM lsbn 3.0e-14
Cw9 TOPP VCM 1.0e-15
.ends
.subckt other TOPP VCM
Cw0 TOPP VCM 1e-12
.ends
