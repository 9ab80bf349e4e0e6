* stress_macro: a small made-up macro with the cell names of sar10, for the stress check's netlist reader
.subckt powerdown PD VSW VDDA VSSA
XRGATE PD PDH VSSA rhigh w=0.5u l=8u
XMHEADER VSW PDH VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=2
XMCLAMP VSW PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
.ends powerdown

.subckt bootstrap VIN TOP SAMPLE PD VSW VDDA VSSA
XMS TOP G VIN VSSA sg13_lv_nmos w=2u l=0.13u $ sampling switch
XRRISE GF G VSSA rhigh w=0.5u l=40u
XCB P Q cap_cmim w=10u l=10u
* CLAMP
XMGCS G VDDA XS VSSA
+ sg13_lv_nmos w=0.15u l=0.13u
XMGDS XS SB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
.ends bootstrap

.subckt other A B
XM1 A B B B sg13_lv_nmos w=1u l=1u
.ends other

.subckt sar10 VINP VINN VDDA VSSA PD SAMPLE
XPD PD VSW VDDA VSSA powerdown
XSWP VINP TOPP SAMPLE PD VSW VDDA VSSA bootstrap
XSWN VINN TOPN SAMPLE PD VSW VDDA VSSA bootstrap
XO TOPP TOPN other
.ends sar10
