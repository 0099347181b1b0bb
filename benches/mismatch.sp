wrasse-tdc mismatch bench: ring shrink, replica offset and zero code
* ----------------------------------------------------------------------------
* mismatch.sp         Stage shrinks, replica offset and zero code
* ----------------------------------------------------------------------------

.include ../spice/ps_stage.spice
.include ../spice/ps_entry.spice
.include ../spice/ps_ring.spice
.include ../spice/injector.spice
.include ../spice/saff.spice

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------
* Lead and trail rise together, so inj carries the offset alone. Nothing
* clears the ring after the flush, and the pulse runs on until the trailing
* edge has passed tap 0 a second time, where the control section stops the
* run (about 50 stage delays at every corner).
*
* Edges sit 2.371 ps off the picosecond lattice, as in benches/ring.sp.
.param skew    = 2.371p
.param edge    = 30p
.param t_flush = {0.3n + skew}
.param t_in    = {0.6n + skew}
.param t_end   = {30n + skew}

* ----------------------------------------------------------------------------
* Detector loads
* ----------------------------------------------------------------------------
* The input devices of one completion flip-flop (clock, db and d), which
* load the node inverters of the flip-flops that are not simulated.
.subckt detector_load d db clk vdd vss
xclkn  vss  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xclkp0 vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkp1 vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkp2 vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkp3 vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdbn   vss  db   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn    vss  d    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0

* clear flushes the ring, then stays low
vclear  clear_s  0  pwl(0 {vdd} {t_flush} {vdd} {t_flush + edge} 0)
vlead   lead_s   0  pwl(0 0 {t_in} 0 {t_in + edge} {vdd})
vtrail  trail_s  0  pwl(0 0 {t_in} 0 {t_in + edge} {vdd})
rclear  clear_s  clear  1k
rlead   lead_s   lead   1k
rtrail  trail_s  trail  1k

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
xinj    lead trail clear inj vdd vss  injector
xring   inj clear
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7
+ tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15
+ tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23
+ tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31
+ innerb0 innerb1 innerb2 innerb3 innerb4 innerb5 innerb6 innerb7
+ innerb8 innerb9 innerb10 innerb11 innerb12 innerb13 innerb14 innerb15
+ innerb16 innerb17 innerb18 innerb19 innerb20 innerb21 innerb22 innerb23
+ innerb24 innerb25 innerb26 innerb27 innerb28 innerb29 innerb30 innerb31
+ lap_a lap_b vdd vss  ps_ring

* detector flip-flops
* Flip-flop j samples innerb j+17 over tapb j+16 on tapb j, as in the
* completion detector. A zero input codes under 24 at every corner, so only
* the first 24 are simulated as flip-flops and the rest as their input loads.
xff0   innerb17  tapb16  tapb0   clear vss q0   qb0   vdd vss  saff
xff1   innerb18  tapb17  tapb1   clear vss q1   qb1   vdd vss  saff
xff2   innerb19  tapb18  tapb2   clear vss q2   qb2   vdd vss  saff
xff3   innerb20  tapb19  tapb3   clear vss q3   qb3   vdd vss  saff
xff4   innerb21  tapb20  tapb4   clear vss q4   qb4   vdd vss  saff
xff5   innerb22  tapb21  tapb5   clear vss q5   qb5   vdd vss  saff
xff6   innerb23  tapb22  tapb6   clear vss q6   qb6   vdd vss  saff
xff7   innerb24  tapb23  tapb7   clear vss q7   qb7   vdd vss  saff
xff8   innerb25  tapb24  tapb8   clear vss q8   qb8   vdd vss  saff
xff9   innerb26  tapb25  tapb9   clear vss q9   qb9   vdd vss  saff
xff10  innerb27  tapb26  tapb10  clear vss q10  qb10  vdd vss  saff
xff11  innerb28  tapb27  tapb11  clear vss q11  qb11  vdd vss  saff
xff12  innerb29  tapb28  tapb12  clear vss q12  qb12  vdd vss  saff
xff13  innerb30  tapb29  tapb13  clear vss q13  qb13  vdd vss  saff
xff14  innerb31  tapb30  tapb14  clear vss q14  qb14  vdd vss  saff
xff15  innerb0   tapb31  tapb15  clear vss q15  qb15  vdd vss  saff
xff16  innerb1   tapb0   tapb16  clear vss q16  qb16  vdd vss  saff
xff17  innerb2   tapb1   tapb17  clear vss q17  qb17  vdd vss  saff
xff18  innerb3   tapb2   tapb18  clear vss q18  qb18  vdd vss  saff
xff19  innerb4   tapb3   tapb19  clear vss q19  qb19  vdd vss  saff
xff20  innerb5   tapb4   tapb20  clear vss q20  qb20  vdd vss  saff
xff21  innerb6   tapb5   tapb21  clear vss q21  qb21  vdd vss  saff
xff22  innerb7   tapb6   tapb22  clear vss q22  qb22  vdd vss  saff
xff23  innerb8   tapb7   tapb23  clear vss q23  qb23  vdd vss  saff
xload24  innerb9   tapb8   tapb24  vdd vss  detector_load
xload25  innerb10  tapb9   tapb25  vdd vss  detector_load
xload26  innerb11  tapb10  tapb26  vdd vss  detector_load
xload27  innerb12  tapb11  tapb27  vdd vss  detector_load
xload28  innerb13  tapb12  tapb28  vdd vss  detector_load
xload29  innerb14  tapb13  tapb29  vdd vss  detector_load
xload30  innerb15  tapb14  tapb30  vdd vss  detector_load
xload31  innerb16  tapb15  tapb31  vdd vss  detector_load

* lap outputs: one logic input each
xlan    lap_an   lap_a   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlap    lap_an   lap_a   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlbn    lap_bn   lap_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlbp    lap_bn   lap_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

.save v(vdd) v(inj)
.save v(xring.tap0) v(xring.tap1) v(xring.tap2) v(xring.tap3) v(xring.tap4) v(xring.tap5) v(xring.tap6) v(xring.tap7) v(xring.tap8) v(xring.tap9) v(xring.tap10) v(xring.tap11) v(xring.tap12) v(xring.tap13) v(xring.tap14) v(xring.tap15) v(xring.tap16) v(xring.tap17) v(xring.tap18) v(xring.tap19) v(xring.tap20) v(xring.tap21) v(xring.tap22) v(xring.tap23) v(xring.tap24) v(xring.tap25) v(xring.tap26) v(xring.tap27) v(xring.tap28) v(xring.tap29) v(xring.tap30) v(xring.tap31)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23)

* 15 ps cap on the step. Without mismatch the 32 shrinks then spread by
* 2.7% of the LSB (1.3% at 10 ps, 6% at 20 ps), at two thirds of the time
* points of a 10 ps cap.
.tran 15p {t_end} 0 15p

* The replica and most dummies stand still after the injection. Bypass skips
* their evaluation and saves about an eighth of the run time, and moved the
* figures of one seed by under 0.2% of the LSB.
.option bypass=1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Run to the second pass of the trailing edge at tap 0
* ----------------------------------------------------------------------------
* Three stops in turn: the leading edge at tap 31, the trailing edge at
* tap 31, then tap 0 at a tenth of the supply. A ring that never gets there
* runs to t_end, and its measures below fail. The first level is fixed
* because v(vdd) exists only once the run has started.
stop when v(xring.tap31) > 0.9
run
let half = v(vdd)[0]/2
let floor = v(vdd)[0]/10
delete all
stop when v(xring.tap31) < $&half
resume
delete all
stop when v(xring.tap0) < $&floor
resume
delete all

* ----------------------------------------------------------------------------
* Edge times for benches/mismatch.py
* ----------------------------------------------------------------------------
* A measure also prints its value, which signoff would take for a figure of
* the bench, so that output goes to /dev/null. A failed measure still
* reports to the log, and its line is missing from the file.
echo "* edge times at half the supply, s" > mismatch_edges.txt
meas tran inj_lead when v(inj)=$&half rise=1 > /dev/null
meas tran inj_trail when v(inj)=$&half fall=1 > /dev/null
print inj_lead inj_trail >> mismatch_edges.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran lead_$k when v(xring.tap$k)=$&half rise=1 > /dev/null
  meas tran trail_$k when v(xring.tap$k)=$&half fall=1 > /dev/null
  print lead_$k trail_$k >> mismatch_edges.txt
end
meas tran lead_again when v(xring.tap0)=$&half rise=2 > /dev/null
meas tran trail_again when v(xring.tap0)=$&half fall=2 > /dev/null
print lead_again trail_again >> mismatch_edges.txt

* ----------------------------------------------------------------------------
* Flip-flop outputs for the zero code
* ----------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata mismatch_detect.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23)
.endc

.end
