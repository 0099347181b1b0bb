wrasse-tdc full-ring bench: a stuck conversion fills the ring, one abort empties it
* ----------------------------------------------------------------------------
* full_ring.sp        Abort of a full PS ring and the conversion after it
* ----------------------------------------------------------------------------

.include ../spice/saff.spice
.include ../spice/ps_stage.spice
.include ../spice/ps_entry.spice
.include ../spice/ps_ring.spice
.include ../spice/injector.spice
.include ../spice/completion.spice
.include ../spice/clear_timer.spice

* ----------------------------------------------------------------------------
* Timeline (ns)
* ----------------------------------------------------------------------------
* lead rises with no trail behind it, as in a mode F start without a stop,
* so inj stays high and the ring fills. The sequencer's abort then holds
* for two 5 ns clock cycles, and lead falls 0.3 ns into it, as the pulse
* former's clear takes it down. A 0.5 ns conversion follows. Edges sit
* 2.371 ps off the picosecond lattice, as in the ring bench.
.param skew    = 2.371p
.param t_stuck = {2n + skew}
.param t_abort = {40n + skew}
.param t_next  = {60n + skew}   in_next = 0.5n
.param t_end   = {100n + skew}
.param edge    = 30p

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0

vabort  abort_s  0  pwl(0 {vdd} {1n + skew} {vdd} {1n + skew + edge} 0
+  {t_abort} 0 {t_abort + edge} {vdd} {t_abort + 10n} {vdd} {t_abort + 10n + edge} 0)
vlead   lead_s   0  pwl(0 0
+  {t_stuck} 0 {t_stuck + edge} {vdd} {t_abort + 0.3n} {vdd} {t_abort + 0.3n + edge} 0
+  {t_next} 0 {t_next + edge} {vdd} {t_next + in_next + 5n} {vdd} {t_next + in_next + 5n + edge} 0)
vtrail  trail_s  0  pwl(0 0
+  {t_next + in_next} 0 {t_next + in_next + edge} {vdd} {t_next + in_next + 5n} {vdd}
+  {t_next + in_next + 5n + edge} 0)
rabort  abort_s  abort  1k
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
xdetect tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7
+ tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15
+ tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23
+ tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31
+ innerb0 innerb1 innerb2 innerb3 innerb4 innerb5 innerb6 innerb7
+ innerb8 innerb9 innerb10 innerb11 innerb12 innerb13 innerb14 innerb15
+ innerb16 innerb17 innerb18 innerb19 innerb20 innerb21 innerb22 innerb23
+ innerb24 innerb25 innerb26 innerb27 innerb28 innerb29 innerb30 innerb31
+ clear
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7
+ sample8 sample9 sample10 sample11 sample12 sample13 sample14 sample15
+ sample16 sample17 sample18 sample19 sample20 sample21 sample22 sample23
+ sample24 sample25 sample26 sample27 sample28 sample29 sample30 sample31
+ done vdd vss  completion
xclear  done abort clear vdd vss  clear_timer

* loads of the core's outputs: one logic input each
xlan    lap_an   lap_a   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlap    lap_an   lap_a   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlbn    lap_bn   lap_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlbp    lap_bn   lap_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xdnn    done_n   done    vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdnp    done_n   done    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* full ring, as in the ring bench
bfull   full  0  v = max(0, min(1, v(xring.tap0)/v(vdd))) * max(0, min(1, v(xring.tap1)/v(vdd)))
+  * max(0, min(1, v(xring.tap2)/v(vdd))) * max(0, min(1, v(xring.tap3)/v(vdd)))
+  * max(0, min(1, v(xring.tap4)/v(vdd))) * max(0, min(1, v(xring.tap5)/v(vdd)))
+  * max(0, min(1, v(xring.tap6)/v(vdd))) * max(0, min(1, v(xring.tap7)/v(vdd)))
+  * max(0, min(1, v(xring.tap8)/v(vdd))) * max(0, min(1, v(xring.tap9)/v(vdd)))
+  * max(0, min(1, v(xring.tap10)/v(vdd))) * max(0, min(1, v(xring.tap11)/v(vdd)))
+  * max(0, min(1, v(xring.tap12)/v(vdd))) * max(0, min(1, v(xring.tap13)/v(vdd)))
+  * max(0, min(1, v(xring.tap14)/v(vdd))) * max(0, min(1, v(xring.tap15)/v(vdd)))
+  * max(0, min(1, v(xring.tap16)/v(vdd))) * max(0, min(1, v(xring.tap17)/v(vdd)))
+  * max(0, min(1, v(xring.tap18)/v(vdd))) * max(0, min(1, v(xring.tap19)/v(vdd)))
+  * max(0, min(1, v(xring.tap20)/v(vdd))) * max(0, min(1, v(xring.tap21)/v(vdd)))
+  * max(0, min(1, v(xring.tap22)/v(vdd))) * max(0, min(1, v(xring.tap23)/v(vdd)))
+  * max(0, min(1, v(xring.tap24)/v(vdd))) * max(0, min(1, v(xring.tap25)/v(vdd)))
+  * max(0, min(1, v(xring.tap26)/v(vdd))) * max(0, min(1, v(xring.tap27)/v(vdd)))
+  * max(0, min(1, v(xring.tap28)/v(vdd))) * max(0, min(1, v(xring.tap29)/v(vdd)))
+  * max(0, min(1, v(xring.tap30)/v(vdd))) * max(0, min(1, v(xring.tap31)/v(vdd)))

* sum of the 32 taps, which an empty ring holds near 0 V
btaps   taps  0  v = max(0, v(xring.tap0)) + max(0, v(xring.tap1)) + max(0, v(xring.tap2)) + max(0, v(xring.tap3))
+  + max(0, v(xring.tap4)) + max(0, v(xring.tap5)) + max(0, v(xring.tap6)) + max(0, v(xring.tap7))
+  + max(0, v(xring.tap8)) + max(0, v(xring.tap9)) + max(0, v(xring.tap10)) + max(0, v(xring.tap11))
+  + max(0, v(xring.tap12)) + max(0, v(xring.tap13)) + max(0, v(xring.tap14)) + max(0, v(xring.tap15))
+  + max(0, v(xring.tap16)) + max(0, v(xring.tap17)) + max(0, v(xring.tap18)) + max(0, v(xring.tap19))
+  + max(0, v(xring.tap20)) + max(0, v(xring.tap21)) + max(0, v(xring.tap22)) + max(0, v(xring.tap23))
+  + max(0, v(xring.tap24)) + max(0, v(xring.tap25)) + max(0, v(xring.tap26)) + max(0, v(xring.tap27))
+  + max(0, v(xring.tap28)) + max(0, v(xring.tap29)) + max(0, v(xring.tap30)) + max(0, v(xring.tap31))

.save v(vdd) v(full) v(taps) v(done) v(clear) v(lead)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* 20 ps step cap, as in the ring bench
.tran 20p {t_end} 0 20p

.meas tran full_at     when v(full)=0.5 rise=1
.meas tran full_ns     param='(full_at - t_stuck) * 1e9'
.meas tran residue_v   max v(taps) from={t_abort + 10n + 1n} to={t_next}
.meas tran next_done   when v(done)={vdd/2} rise=1 td={t_next}
.meas tran next_ns     param='(next_done - t_next) * 1e9'

.end
