* sar_logic through d_cosim with a behavioural array and comparator

* INCLUDE
.include {bridge}

* PARAMETERS
.param vdd=1.2
.param lsb='2*vdd/1024'             $ ideal array, differential full scale 2 VREF
.param start=100n                   $ EN and the first CLK rise together
.param period={period_ns}n           $ CLK period
.param edge=100p
.param decide=1n                    $ time constant of the comparator outputs
.param vin1={vin1}
.param vin2={vin2}
.param vin3={vin3}

* SOURCES
VEN EN 0 pwl(0 0 'start' 0 'start+edge' 'vdd')
VCLK CLK 0 pulse(0 'vdd' 'start' 'edge' 'edge' 100n 'period')
VIN VIN 0 pwl(0 'vin1' 'start+0.75*period' 'vin1' 'start+0.75*period+10n' 'vin2'
+ 'start+1.75*period' 'vin2' 'start+1.75*period+10n' 'vin3')

* ARRAY AND COMPARATOR
BDIFF DIFF 0 V='v(vin) - lsb*(
+ 256*v(dp8) + 128*v(dp7) + 64*v(dp6) + 32*v(dp5) + 16*v(dp4) + 8*v(dp3) + 4*v(dp2) + 2*v(dp1) + v(dp0)
+ - 256*v(dn8) - 128*v(dn7) - 64*v(dn6) - 32*v(dn5) - 16*v(dn4) - 8*v(dn3) - 4*v(dn2) - 2*v(dn1) - v(dn0)
+ )/vdd'
BOUTP OUTP_RAW 0 V='v(ckc) > vdd/2 && v(diff) > 0 ? vdd : 0'
BOUTN OUTN_RAW 0 V='v(ckc) > vdd/2 && v(diff) <= 0 ? vdd : 0'
ROUTP OUTP_RAW OUTP 1k
COUTP OUTP 0 'decide/1k'
ROUTN OUTN_RAW OUTN 1k
COUTN OUTN 0 'decide/1k'
BRDY RDY 0 V='max(v(outp), v(outn))'
BCODE CODE 0 V='(512*v(dout9) + 256*v(dout8) + 128*v(dout7) + 64*v(dout6) + 32*v(dout5)
+ + 16*v(dout4) + 8*v(dout3) + 4*v(dout2) + 2*v(dout1) + v(dout0))/vdd'

* DUT
XLOGIC CLK EN RDY OUTP OUTN SAMPLE CKC PD
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+ sar_logic_bridge vdd='vdd' library="{library}"

* CONTROL
.control
tran 10p {stop_ns}n 0 0.1n
meas tran en_rise when v(en)=0.6 rise=1
meas tran sample_rise when v(sample)=0.6 rise=1
meas tran sample_fall when v(sample)=0.6 fall=1
meas tran ckc_fall1 when v(ckc)=0.6 fall=1
meas tran ckc_rise2 when v(ckc)=0.6 rise=2
meas tran ckc_fall10 when v(ckc)=0.6 fall=10
meas tran done_rise1 when v(done)=0.6 rise=1
meas tran code1 find v(code) when v(done)=0.6 rise=1
meas tran code2 find v(code) when v(done)=0.6 rise=2
meas tran code3 find v(code) when v(done)=0.6 rise=3
let wake_ns = (sample_rise - en_rise) * 1e9
let track_ns = (sample_fall - sample_rise) * 1e9
let settle_bit8_ns = (ckc_rise2 - ckc_fall1) * 1e9
let setup_ns = (done_rise1 - ckc_fall10) * 1e9
print wake_ns track_ns settle_bit8_ns setup_ns
.endc
.end
