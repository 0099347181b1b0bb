wrasse-tdc ring bench: PS ring, injector, completion and clear timer
* ----------------------------------------------------------------------------
* ring.sp             Fine conversions, LSB, lap shrink and tap delays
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
* One slot for each input. The conversion and its clear must end before the
* next slot: at ss_hot done comes 8.5 ns plus 20.7 times the input after the
* slot starts, and the clear ends 3.5 ns after done. Lead
* and trail fall 5 ns after the trailing edge, once the replica has passed
* it, so inj stays low and the pulse former's own timing is not needed.
*
* Every edge and the end sit 2.371 ps off the picosecond lattice, and lead
* and trail fall 7.3 ps off the 10 ps lattice of the other edges. Through an
* idle stretch ngspice takes steps of the full 20 ps cap from the last edge,
* and where they lined up with the next edge the last one fell about 2e-22 s
* short of it, under the least step, and the run stopped (timestep too
* small, doc/notes/ring.rst, section 4).
.param skew = 2.371p
.param hold = {5n + 7.3p}
.param t0 = {2n + skew}  in0 = 0n
.param t1 = {16n + skew}  in1 = 0.1n
.param t2 = {32.1n + skew}  in2 = 0.25n
.param t3 = {51.35n + skew}  in3 = 0.5n
.param t4 = {75.85n + skew}  in4 = 0.75n
.param t5 = {105.6n + skew}  in5 = 1n
.param t6 = {140.6n + skew}  in6 = 1.25n
.param t7 = {180.85n + skew}  in7 = 1.5n
.param t_end = {226.35n + skew}
.param edge  = 30p

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0

* abort at power-up flushes the ring and sets the flip-flops. There is no
* abort between slots: a ring that never completes (a planted fault) fills,
* and the run ends there (see full below). Each slot is long enough for
* the clear that follows its own done.
vabort  abort_s  0  pwl(0 {vdd} {1n + skew} {vdd} {1n + skew + edge} 0)
vlead   lead_s   0  pwl(0 0
+  {t0} 0 {t0 + edge} {vdd} {t0 + in0 + hold} {vdd} {t0 + in0 + hold + edge} 0
+  {t1} 0 {t1 + edge} {vdd} {t1 + in1 + hold} {vdd} {t1 + in1 + hold + edge} 0
+  {t2} 0 {t2 + edge} {vdd} {t2 + in2 + hold} {vdd} {t2 + in2 + hold + edge} 0
+  {t3} 0 {t3 + edge} {vdd} {t3 + in3 + hold} {vdd} {t3 + in3 + hold + edge} 0
+  {t4} 0 {t4 + edge} {vdd} {t4 + in4 + hold} {vdd} {t4 + in4 + hold + edge} 0
+  {t5} 0 {t5 + edge} {vdd} {t5 + in5 + hold} {vdd} {t5 + in5 + hold + edge} 0
+  {t6} 0 {t6 + edge} {vdd} {t6 + in6 + hold} {vdd} {t6 + in6 + hold + edge} 0
+  {t7} 0 {t7 + edge} {vdd} {t7 + in7 + hold} {vdd} {t7 + in7 + hold + edge} 0)
vtrail  trail_s  0  pwl(0 0
+  {t0 + in0} 0 {t0 + in0 + edge} {vdd} {t0 + in0 + hold} {vdd} {t0 + in0 + hold + edge} 0
+  {t1 + in1} 0 {t1 + in1 + edge} {vdd} {t1 + in1 + hold} {vdd} {t1 + in1 + hold + edge} 0
+  {t2 + in2} 0 {t2 + in2 + edge} {vdd} {t2 + in2 + hold} {vdd} {t2 + in2 + hold + edge} 0
+  {t3 + in3} 0 {t3 + in3 + edge} {vdd} {t3 + in3 + hold} {vdd} {t3 + in3 + hold + edge} 0
+  {t4 + in4} 0 {t4 + in4 + edge} {vdd} {t4 + in4 + hold} {vdd} {t4 + in4 + hold + edge} 0
+  {t5 + in5} 0 {t5 + in5 + edge} {vdd} {t5 + in5 + hold} {vdd} {t5 + in5 + hold + edge} 0
+  {t6 + in6} 0 {t6 + in6 + edge} {vdd} {t6 + in6 + hold} {vdd} {t6 + in6 + hold + edge} 0
+  {t7 + in7} 0 {t7 + in7 + edge} {vdd} {t7 + in7 + hold} {vdd} {t7 + in7 + hold + edge} 0)
rabort  abort_s  abort  1k
rlead   lead_s   lead   1k
rtrail  trail_s  trail  1k

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include ring_circuit.spice

.save v(vdd) v(full) v(done) v(sample0) v(sample1) v(sample2) v(sample3) v(sample4) v(sample5) v(sample6) v(sample7) v(sample8) v(sample9) v(sample10) v(sample11) v(sample12) v(sample13) v(sample14) v(sample15) v(sample16) v(sample17) v(sample18) v(sample19) v(sample20) v(sample21) v(sample22) v(sample23) v(sample24) v(sample25) v(sample26) v(sample27) v(sample28) v(sample29) v(sample30) v(sample31)
.save v(xring.tap0) v(xring.tap1) v(xring.tap2) v(xring.tap3) v(xring.tap4) v(xring.tap5) v(xring.tap6) v(xring.tap7) v(xring.tap8) v(xring.tap9) v(xring.tap10) v(xring.tap11) v(xring.tap12) v(xring.tap13) v(xring.tap14) v(xring.tap15) v(xring.tap16) v(xring.tap17) v(xring.tap18) v(xring.tap19) v(xring.tap20) v(xring.tap21) v(xring.tap22) v(xring.tap23) v(xring.tap24) v(xring.tap25) v(xring.tap26) v(xring.tap27) v(xring.tap28) v(xring.tap29) v(xring.tap30) v(xring.tap31)

* 20 ps cap on the step: every ring edge spans several points. Gear
* integration stopped at tt and ss_cold on a ring filled by a growing pulse
* (the planted fault), so the default trapezoidal rule is kept.
.tran 20p {t_end} 0 20p

* The run stops at a full ring: it converts nothing more in this bench,
* which has no abort between slots, and ngspice stopped at later edges of a
* still, full ring (timestep too small).
.control
set num_threads=1
stop when v(full) gt 0.5
run
let half = v(vdd)[0]/2

* ----------------------------------------------------------------------------
* Waveforms for benches/ring.py
* ----------------------------------------------------------------------------
* The flip-flops that changed, packed as bits: samples 0 to 15 in low and
* 16 to 31 in high. Every figure is taken from this file, so that a ring
* that never completes still gives its lap shrink instead of a failed measure.
let low = 0*time
let high = 0*time
let low = low + 1*(v(sample0) gt half)
let low = low + 2*(v(sample1) gt half)
let low = low + 4*(v(sample2) gt half)
let low = low + 8*(v(sample3) gt half)
let low = low + 16*(v(sample4) gt half)
let low = low + 32*(v(sample5) gt half)
let low = low + 64*(v(sample6) gt half)
let low = low + 128*(v(sample7) gt half)
let low = low + 256*(v(sample8) gt half)
let low = low + 512*(v(sample9) gt half)
let low = low + 1024*(v(sample10) gt half)
let low = low + 2048*(v(sample11) gt half)
let low = low + 4096*(v(sample12) gt half)
let low = low + 8192*(v(sample13) gt half)
let low = low + 16384*(v(sample14) gt half)
let low = low + 32768*(v(sample15) gt half)
let high = high + 1*(v(sample16) gt half)
let high = high + 2*(v(sample17) gt half)
let high = high + 4*(v(sample18) gt half)
let high = high + 8*(v(sample19) gt half)
let high = high + 16*(v(sample20) gt half)
let high = high + 32*(v(sample21) gt half)
let high = high + 64*(v(sample22) gt half)
let high = high + 128*(v(sample23) gt half)
let high = high + 256*(v(sample24) gt half)
let high = high + 512*(v(sample25) gt half)
let high = high + 1024*(v(sample26) gt half)
let high = high + 2048*(v(sample27) gt half)
let high = high + 4096*(v(sample28) gt half)
let high = high + 8192*(v(sample29) gt half)
let high = high + 16384*(v(sample30) gt half)
let high = high + 32768*(v(sample31) gt half)
set wr_singlescale
set wr_vecnames
wrdata ring_wave.txt v(done) low high v(xring.tap0) v(xring.tap1) v(xring.tap2) v(xring.tap3) v(xring.tap4) v(xring.tap5) v(xring.tap6) v(xring.tap7) v(xring.tap8) v(xring.tap9) v(xring.tap10) v(xring.tap11) v(xring.tap12) v(xring.tap13) v(xring.tap14) v(xring.tap15) v(xring.tap16) v(xring.tap17) v(xring.tap18) v(xring.tap19) v(xring.tap20) v(xring.tap21) v(xring.tap22) v(xring.tap23) v(xring.tap24) v(xring.tap25) v(xring.tap26) v(xring.tap27) v(xring.tap28) v(xring.tap29) v(xring.tap30) v(xring.tap31)
.endc

.end
