.subckt noise_hold noise sample ckc out vdd=1.2
+ r0=0 r1=0 r2=0 r3=0 r4=0 r5=0 r6=0 r7=0 r8=0 r9=0

* EDGES
ALEVEL [ckc sample] [ckc_d sample_d] level
ALATE ckc_d ckc_late_n late
ATAKE [ckc_d ckc_late_n] take_d gate

* COUNT OF RISING CKC SINCE SAMPLE FELL
* The counter is synchronous, so every bit moves at the same instant.
AHIGH high pullup
ALOW low pulldown
ACOUNT0 high ckc_d low sample_d count0_d count0_n toggle
ACOUNT1 count0_d ckc_d low sample_d count1_d count1_n toggle
ACARRY2 [count0_d count1_d] carry2_d gate
ACOUNT2 carry2_d ckc_d low sample_d count2_d count2_n toggle
ACARRY3 [count0_d count1_d count2_d] carry3_d gate
ACOUNT3 carry3_d ckc_d low sample_d count3_d count3_n toggle
ABRIDGE [take_d count0_d count1_d count2_d count3_d] [take count0 count1 count2 count3] bridge

* VALUE AT EACH RISING CKC
* noise must be a Gaussian trrandom source of unit rms whose step is shorter than the shortest
* spacing of rising CKC, or two decisions can take the same value.
EINPUT input 0 noise 0 1
STAKE input value take 0 take         $ closed only for the take pulse, so CVALUE holds exactly in between
CVALUE value 0 1p
SRESET value 0 sample 0 reset

* SCALED TO THE DECISION
* The value stays at volt level, far above vntol, and is scaled only here. count is k + 1 during
* decision k and 0 in track, and an eleventh rising CKC gets no noise.
BCOUNT count 0 V='(v(count0) + 2 * v(count1) + 4 * v(count2) + 8 * v(count3)) / vdd'
BOUT out 0 V='v(value) * (v(count) < 0.5 ? 0 : v(count) < 1.5 ? r0 : v(count) < 2.5 ? r1 :
+ v(count) < 3.5 ? r2 : v(count) < 4.5 ? r3 : v(count) < 5.5 ? r4 : v(count) < 6.5 ? r5 :
+ v(count) < 7.5 ? r6 : v(count) < 8.5 ? r7 : v(count) < 9.5 ? r8 : v(count) < 10.5 ? r9 : 0)'

.model level adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=1p fall_delay=1p)
.model late d_inverter(rise_delay=50p fall_delay=50p)     $ length of the take pulse
.model gate d_and(rise_delay=1p fall_delay=1p)
.model pullup d_pullup
.model pulldown d_pulldown
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model bridge dac_bridge(out_low=0 out_high='vdd' t_rise=5p t_fall=5p)
.model take sw(vt='vdd/2' vh='vdd/4' ron=1 roff=1e12)     $ 1 ps with CVALUE
.model reset sw(vt='vdd/2' vh='vdd/20' ron=1 roff=1e12)
.ends
