* cdac, a small hand-written case in the extracted format
.subckt cdac TOP B8_0 B8_1 B8_2 B8_3 B7_0 B7_1 B6 B5 B4 B3 B2 B1 B0 VREF VSSA
X0 TOP B8_0 cap_cmim l=1.145u w=1.145u
X1 TOP B8_0 cap_cmim l=1.145u w=1.145u
X2 TOP B8_1 cap_cmim l=1.145u w=1.145u
X3 TOP B8_1 cap_cmim l=1.145u w=1.145u
X4 TOP B8_2 cap_cmim l=1.145u w=1.145u
X5 TOP B8_2 cap_cmim l=1.145u w=1.145u
X6 TOP B8_3 cap_cmim l=1.145u w=1.145u
X7 TOP B8_3 cap_cmim l=1.145u w=1.145u
X8 TOP B7_0 cap_cmim l=1.145u w=1.145u
X9 TOP B7_0 cap_cmim l=1.145u w=1.145u
X10 TOP B7_1 cap_cmim l=1.145u w=1.145u
X11 TOP B7_1 cap_cmim l=1.145u w=1.145u
X12 TOP B6 cap_cmim l=1.145u w=1.145u
X13 TOP B6 cap_cmim l=1.145u w=1.145u
X14 TOP B5 cap_cmim l=1.145u w=1.145u
X15 TOP B5 cap_cmim l=1.145u w=1.145u
X16 TOP B4 cap_cmim l=1.145u w=1.145u
X17 TOP B3 cap_cmim l=1.145u w=1.145u
X18 TOP B2 cap_cmim l=1.145u w=1.145u
X19 TOP B1 cap_cmim l=1.145u w=1.145u
X20 TOP VREF cap_cmim l=1.145u w=1.145u
X21 B0 TOP cap_cmim w=2u l=1.5u
X22 VSSA VSSA cap_cmim l=1.145u w=1.145u
X23 VSSA VSSA cap_cmim l=1.145u w=1.145u
Cw0 B8_0 TOP 5e-16
Cw1 B5 TOP 3e-16
Cw2 TOP B0 0.8f
Cw3 TOP VSSA 5e-15
Cw4 TOP untied_substrate 2e-15
Cw5 B8_0 B8_1 1e-15
Cw6 B0 VSSA 1e-15
Cw7 B0 untied_substrate 4e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac
