Pulse-shrinking ring at one corner
* ----------------------------------------------------------------------------
* ring.sp             Ring shrink, stage delays, gap and injector offset
* ----------------------------------------------------------------------------

.include ../spice/saff.spice
.include ../spice/ps_stage.spice
.include ../spice/ps_entry.spice
.include ../spice/ps_ring.spice
.include ../spice/injector.spice

vdd   vdd   0  {vdd}

* stimulus through 1k with 30 ps edges
* The first run injects 0.5 ns, the second 1.5 ns after a fresh clear.
vclr  clr_s   0  pwl(0 {vdd} 1.0n {vdd} 1.03n 0 19.0n 0 19.03n {vdd} 20.0n {vdd} 20.03n 0)
vlead lead_s  0  pwl(0 0 1.3n 0 1.33n {vdd} 19.0n {vdd} 19.03n 0 20.3n 0 20.33n {vdd})
vtrl  trail_s 0  pwl(0 0 1.80n 0 1.83n {vdd} 19.0n {vdd} 19.03n 0 21.80n 0 21.83n {vdd})
rclr  clr_s   clear  1k
rlead lead_s  lead   1k
rtrl  trail_s trail  1k

* ring and injector
xinj  lead trail clear inj vdd 0  injector
xring inj clear
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7
+ inner8 inner9 inner10 inner11 inner12 inner13 inner14 inner15
+ inner16 inner17 inner18 inner19 inner20 inner21 inner22 inner23
+ inner24 inner25 inner26 inner27 inner28 inner29 inner30 inner31
+ lap_a lap_b vdd 0  ps_ring

* completion detector flip-flops as loads, set by clear
* Flip-flop j samples tap j+16 on inner j, against inner j+17.
xff0  tap16  inner17  inner0   clear  0  q0  qb0  vdd 0  saff
xff1  tap17  inner18  inner1   clear  0  q1  qb1  vdd 0  saff
xff2  tap18  inner19  inner2   clear  0  q2  qb2  vdd 0  saff
xff3  tap19  inner20  inner3   clear  0  q3  qb3  vdd 0  saff
xff4  tap20  inner21  inner4   clear  0  q4  qb4  vdd 0  saff
xff5  tap21  inner22  inner5   clear  0  q5  qb5  vdd 0  saff
xff6  tap22  inner23  inner6   clear  0  q6  qb6  vdd 0  saff
xff7  tap23  inner24  inner7   clear  0  q7  qb7  vdd 0  saff
xff8  tap24  inner25  inner8   clear  0  q8  qb8  vdd 0  saff
xff9  tap25  inner26  inner9   clear  0  q9  qb9  vdd 0  saff
xff10 tap26  inner27  inner10  clear  0  q10 qb10 vdd 0  saff
xff11 tap27  inner28  inner11  clear  0  q11 qb11 vdd 0  saff
xff12 tap28  inner29  inner12  clear  0  q12 qb12 vdd 0  saff
xff13 tap29  inner30  inner13  clear  0  q13 qb13 vdd 0  saff
xff14 tap30  inner31  inner14  clear  0  q14 qb14 vdd 0  saff
xff15 tap31  inner0   inner15  clear  0  q15 qb15 vdd 0  saff
xff16 tap0   inner1   inner16  clear  0  q16 qb16 vdd 0  saff
xff17 tap1   inner2   inner17  clear  0  q17 qb17 vdd 0  saff
xff18 tap2   inner3   inner18  clear  0  q18 qb18 vdd 0  saff
xff19 tap3   inner4   inner19  clear  0  q19 qb19 vdd 0  saff
xff20 tap4   inner5   inner20  clear  0  q20 qb20 vdd 0  saff
xff21 tap5   inner6   inner21  clear  0  q21 qb21 vdd 0  saff
xff22 tap6   inner7   inner22  clear  0  q22 qb22 vdd 0  saff
xff23 tap7   inner8   inner23  clear  0  q23 qb23 vdd 0  saff
xff24 tap8   inner9   inner24  clear  0  q24 qb24 vdd 0  saff
xff25 tap9   inner10  inner25  clear  0  q25 qb25 vdd 0  saff
xff26 tap10  inner11  inner26  clear  0  q26 qb26 vdd 0  saff
xff27 tap11  inner12  inner27  clear  0  q27 qb27 vdd 0  saff
xff28 tap12  inner13  inner28  clear  0  q28 qb28 vdd 0  saff
xff29 tap13  inner14  inner29  clear  0  q29 qb29 vdd 0  saff
xff30 tap14  inner15  inner30  clear  0  q30 qb30 vdd 0  saff
xff31 tap15  inner16  inner31  clear  0  q31 qb31 vdd 0  saff

* logic inputs on the lap outputs
xlan  lap_an  lap_a  0    0    sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlap  lap_an  lap_a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlbn  lap_bn  lap_b  0    0    sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlbp  lap_bn  lap_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

.tran 20p 29.0n

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* first run, one pass at every tap, then tap0 and tap1 once more
* Taps 1 to 16 run about 2% slower in this first lap, because the flip-flops
* loading them start idle instead of precharging.
meas tran r0 when v(tap0)=$&half rise=1 td=1.3n
meas tran f0 when v(tap0)=$&half fall=1 td=1.3n
meas tran r1 when v(tap1)=$&half rise=1 td=1.3n
meas tran f1 when v(tap1)=$&half fall=1 td=1.3n
meas tran r2 when v(tap2)=$&half rise=1 td=1.3n
meas tran f2 when v(tap2)=$&half fall=1 td=1.3n
meas tran r3 when v(tap3)=$&half rise=1 td=1.3n
meas tran f3 when v(tap3)=$&half fall=1 td=1.3n
meas tran r4 when v(tap4)=$&half rise=1 td=1.3n
meas tran f4 when v(tap4)=$&half fall=1 td=1.3n
meas tran r5 when v(tap5)=$&half rise=1 td=1.3n
meas tran f5 when v(tap5)=$&half fall=1 td=1.3n
meas tran r6 when v(tap6)=$&half rise=1 td=1.3n
meas tran f6 when v(tap6)=$&half fall=1 td=1.3n
meas tran r7 when v(tap7)=$&half rise=1 td=1.3n
meas tran f7 when v(tap7)=$&half fall=1 td=1.3n
meas tran r8 when v(tap8)=$&half rise=1 td=1.3n
meas tran f8 when v(tap8)=$&half fall=1 td=1.3n
meas tran r9 when v(tap9)=$&half rise=1 td=1.3n
meas tran f9 when v(tap9)=$&half fall=1 td=1.3n
meas tran r10 when v(tap10)=$&half rise=1 td=1.3n
meas tran f10 when v(tap10)=$&half fall=1 td=1.3n
meas tran r11 when v(tap11)=$&half rise=1 td=1.3n
meas tran f11 when v(tap11)=$&half fall=1 td=1.3n
meas tran r12 when v(tap12)=$&half rise=1 td=1.3n
meas tran f12 when v(tap12)=$&half fall=1 td=1.3n
meas tran r13 when v(tap13)=$&half rise=1 td=1.3n
meas tran f13 when v(tap13)=$&half fall=1 td=1.3n
meas tran r14 when v(tap14)=$&half rise=1 td=1.3n
meas tran f14 when v(tap14)=$&half fall=1 td=1.3n
meas tran r15 when v(tap15)=$&half rise=1 td=1.3n
meas tran f15 when v(tap15)=$&half fall=1 td=1.3n
meas tran r16 when v(tap16)=$&half rise=1 td=1.3n
meas tran f16 when v(tap16)=$&half fall=1 td=1.3n
meas tran r17 when v(tap17)=$&half rise=1 td=1.3n
meas tran f17 when v(tap17)=$&half fall=1 td=1.3n
meas tran r18 when v(tap18)=$&half rise=1 td=1.3n
meas tran f18 when v(tap18)=$&half fall=1 td=1.3n
meas tran r19 when v(tap19)=$&half rise=1 td=1.3n
meas tran f19 when v(tap19)=$&half fall=1 td=1.3n
meas tran r20 when v(tap20)=$&half rise=1 td=1.3n
meas tran f20 when v(tap20)=$&half fall=1 td=1.3n
meas tran r21 when v(tap21)=$&half rise=1 td=1.3n
meas tran f21 when v(tap21)=$&half fall=1 td=1.3n
meas tran r22 when v(tap22)=$&half rise=1 td=1.3n
meas tran f22 when v(tap22)=$&half fall=1 td=1.3n
meas tran r23 when v(tap23)=$&half rise=1 td=1.3n
meas tran f23 when v(tap23)=$&half fall=1 td=1.3n
meas tran r24 when v(tap24)=$&half rise=1 td=1.3n
meas tran f24 when v(tap24)=$&half fall=1 td=1.3n
meas tran r25 when v(tap25)=$&half rise=1 td=1.3n
meas tran f25 when v(tap25)=$&half fall=1 td=1.3n
meas tran r26 when v(tap26)=$&half rise=1 td=1.3n
meas tran f26 when v(tap26)=$&half fall=1 td=1.3n
meas tran r27 when v(tap27)=$&half rise=1 td=1.3n
meas tran f27 when v(tap27)=$&half fall=1 td=1.3n
meas tran r28 when v(tap28)=$&half rise=1 td=1.3n
meas tran f28 when v(tap28)=$&half fall=1 td=1.3n
meas tran r29 when v(tap29)=$&half rise=1 td=1.3n
meas tran f29 when v(tap29)=$&half fall=1 td=1.3n
meas tran r30 when v(tap30)=$&half rise=1 td=1.3n
meas tran f30 when v(tap30)=$&half fall=1 td=1.3n
meas tran r31 when v(tap31)=$&half rise=1 td=1.3n
meas tran f31 when v(tap31)=$&half fall=1 td=1.3n
meas tran r0b when v(tap0)=$&half rise=2 td=1.3n
meas tran f0b when v(tap0)=$&half fall=2 td=1.3n
meas tran r1b when v(tap1)=$&half rise=2 td=1.3n
meas tran f1b when v(tap1)=$&half fall=2 td=1.3n
meas tran r1c when v(tap1)=$&half rise=3 td=1.3n
meas tran f1c when v(tap1)=$&half fall=3 td=1.3n
meas tran lead1 when v(lead)=$&half rise=1
meas tran trail1 when v(trail)=$&half rise=1

* tap-to-tap delays, mean of both edges
let delay0_ps = ((r0b - r31) + (f0b - f31))/2*1e12
let delay1_ps = ((r1 - r0) + (f1 - f0))/2*1e12
let delay2_ps = ((r2 - r1) + (f2 - f1))/2*1e12
let delay3_ps = ((r3 - r2) + (f3 - f2))/2*1e12
let delay4_ps = ((r4 - r3) + (f4 - f3))/2*1e12
let delay5_ps = ((r5 - r4) + (f5 - f4))/2*1e12
let delay6_ps = ((r6 - r5) + (f6 - f5))/2*1e12
let delay7_ps = ((r7 - r6) + (f7 - f6))/2*1e12
let delay8_ps = ((r8 - r7) + (f8 - f7))/2*1e12
let delay9_ps = ((r9 - r8) + (f9 - f8))/2*1e12
let delay10_ps = ((r10 - r9) + (f10 - f9))/2*1e12
let delay11_ps = ((r11 - r10) + (f11 - f10))/2*1e12
let delay12_ps = ((r12 - r11) + (f12 - f11))/2*1e12
let delay13_ps = ((r13 - r12) + (f13 - f12))/2*1e12
let delay14_ps = ((r14 - r13) + (f14 - f13))/2*1e12
let delay15_ps = ((r15 - r14) + (f15 - f14))/2*1e12
let delay16_ps = ((r16 - r15) + (f16 - f15))/2*1e12
let delay17_ps = ((r17 - r16) + (f17 - f16))/2*1e12
let delay18_ps = ((r18 - r17) + (f18 - f17))/2*1e12
let delay19_ps = ((r19 - r18) + (f19 - f18))/2*1e12
let delay20_ps = ((r20 - r19) + (f20 - f19))/2*1e12
let delay21_ps = ((r21 - r20) + (f21 - f20))/2*1e12
let delay22_ps = ((r22 - r21) + (f22 - f21))/2*1e12
let delay23_ps = ((r23 - r22) + (f23 - f22))/2*1e12
let delay24_ps = ((r24 - r23) + (f24 - f23))/2*1e12
let delay25_ps = ((r25 - r24) + (f25 - f24))/2*1e12
let delay26_ps = ((r26 - r25) + (f26 - f25))/2*1e12
let delay27_ps = ((r27 - r26) + (f27 - f26))/2*1e12
let delay28_ps = ((r28 - r27) + (f28 - f27))/2*1e12
let delay29_ps = ((r29 - r28) + (f29 - f28))/2*1e12
let delay30_ps = ((r30 - r29) + (f30 - f29))/2*1e12
let delay31_ps = ((r31 - r30) + (f31 - f30))/2*1e12
let delays = vector(32)
let delays[0] = delay0_ps
let delays[1] = delay1_ps
let delays[2] = delay2_ps
let delays[3] = delay3_ps
let delays[4] = delay4_ps
let delays[5] = delay5_ps
let delays[6] = delay6_ps
let delays[7] = delay7_ps
let delays[8] = delay8_ps
let delays[9] = delay9_ps
let delays[10] = delay10_ps
let delays[11] = delay11_ps
let delays[12] = delay12_ps
let delays[13] = delay13_ps
let delays[14] = delay14_ps
let delays[15] = delay15_ps
let delays[16] = delay16_ps
let delays[17] = delay17_ps
let delays[18] = delay18_ps
let delays[19] = delay19_ps
let delays[20] = delay20_ps
let delays[21] = delay21_ps
let delays[22] = delay22_ps
let delays[23] = delay23_ps
let delays[24] = delay24_ps
let delays[25] = delay25_ps
let delays[26] = delay26_ps
let delays[27] = delay27_ps
let delays[28] = delay28_ps
let delays[29] = delay29_ps
let delays[30] = delay30_ps
let delays[31] = delay31_ps
let delay_spread_ps = vecmax(delays) - vecmin(delays)

* shrink over the second lap, from tap1 to tap1
* The first lap shrinks about half as much again, because the flip-flops
* start from their set state instead of a precharge. A conversion runs
* mostly in later laps, so the LSB is taken from the second. The 0.5 ns
* input keeps the pulse wider than sixteen stages through that lap.
let loop_lead = r1c - r1b
let loop_trail = f1c - f1b
let lsb_ps = ((f1b - r1b) - (f1c - r1c))/32*1e12
let first_lap_lsb_ps = ((f1 - r1) - (f1b - r1b))/32*1e12
let stage_ps = (loop_lead + loop_trail)/64*1e12
let ratio = stage_ps/lsb_ps

* injector margin m, entry width less input width less 16 leading-edge stages
let offset_stages = ((f0 - r0) - (trail1 - lead1) - 16*loop_lead/32)/(stage_ps*1e-12)

* second run, widest input
meas tran r0w when v(tap0)=$&half rise=1 td=20.3n
meas tran f0w when v(tap0)=$&half fall=1 td=20.3n
meas tran r1w when v(tap1)=$&half rise=1 td=20.3n
meas tran r1wb when v(tap1)=$&half rise=2 td=20.3n
let entry_width_ps = (f0w - r0w)*1e12
let gap_stages = ((r1wb - r1w)*1e12 - entry_width_ps)/stage_ps

* mode F conversion time estimate for 1.5 ns
let conversion_ns = ((1.5e-9 + offset_stages*stage_ps*1e-12)/(lsb_ps*1e-12) + 16)*stage_ps*1e-3 + 0.5

print lsb_ps
print first_lap_lsb_ps
print delay0_ps
print delay1_ps
print delay2_ps
print delay3_ps
print delay4_ps
print delay5_ps
print delay6_ps
print delay7_ps
print delay8_ps
print delay9_ps
print delay10_ps
print delay11_ps
print delay12_ps
print delay13_ps
print delay14_ps
print delay15_ps
print delay16_ps
print delay17_ps
print delay18_ps
print delay19_ps
print delay20_ps
print delay21_ps
print delay22_ps
print delay23_ps
print delay24_ps
print delay25_ps
print delay26_ps
print delay27_ps
print delay28_ps
print delay29_ps
print delay30_ps
print delay31_ps
print delay_spread_ps
print stage_ps
print ratio
print gap_stages
print offset_stages
print entry_width_ps
print conversion_ns
.endc

.end
