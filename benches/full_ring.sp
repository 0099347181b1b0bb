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
* lead and trail fall off the 10 ps lattice, as in benches/ring.sp
.param hold    = {5n + 7.3p}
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
+  {t_next} 0 {t_next + edge} {vdd} {t_next + in_next + hold} {vdd} {t_next + in_next + hold + edge} 0)
vtrail  trail_s  0  pwl(0 0
+  {t_next + in_next} 0 {t_next + in_next + edge} {vdd} {t_next + in_next + hold} {vdd}
+  {t_next + in_next + hold + edge} 0)
rabort  abort_s  abort  1k
rlead   lead_s   lead   1k
rtrail  trail_s  trail  1k

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* the ring bench's circuit, with its full-ring source
.include ring_circuit.spice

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
