* cdac in the extracted format, one wiring capacitor without a value
.subckt cdac TOP B8_0 B8_1 B8_2 B8_3 B7_0 B7_1 B6 B5 B4 B3 B2 B1 B0 VREF VSSA
X0 TOP B8_0 cap_cmim l=1.145u w=1.145u
X1 TOP B5 cap_cmim l=1.145u w=1.145u
Cw0 B8_0 TOP 5e-16
Cw1 B5 TOP
Cw2 TOP VSSA 5e-15
.ends cdac
