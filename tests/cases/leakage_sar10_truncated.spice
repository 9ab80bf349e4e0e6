* sar10 cut short inside its first instance line
.subckt sar10 VINP VINN VREF VDDA VSSA PD SAMPLE CKC DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 OUTP OUTN RDY
XMHEADER VSW PDH VDDA
