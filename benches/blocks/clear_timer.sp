wrasse-tdc clear_timer block bench: clear after done and abort, reset of its loads
* ----------------------------------------------------------------------------
* clear_timer.sp      Clear pulse, re-arm and reset of the cleared stages
* ----------------------------------------------------------------------------

.include ../../spice/saff.spice
.include ../../spice/ps_stage.spice
.include ../../spice/completion.spice
.include ../../spice/clear_timer.spice

* ----------------------------------------------------------------------------
* Timeline (ns)
* ----------------------------------------------------------------------------
* The run starts under abort, as after a reset, so that every flip-flop and
* ring stage has a defined state at the operating point. Flip-flop 0 of the
* completion detector then finds tap 16 high and inner 17 low at its clock,
* so done rises and the clear that follows must set it again. The
* sequencer's abort then holds for two 5 ns clock cycles.
.param edge    = 30p
.param t_start = 0.5n
.param t_clock = 3n
.param t_idle  = 8n
.param t_abort = 10n
.param t_end   = 23n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0

* tapb0 through a ring node inverter, so the source falls to clock
vtap    tap_s    0  pwl(0 {vdd} {t_clock} {vdd} {t_clock + edge} 0 {t_idle} 0 {t_idle + edge} {vdd})
vabort  abort_s  0  pwl(0 {vdd} {t_start} {vdd} {t_start + edge} 0 {t_abort} 0 {t_abort + edge} {vdd} {t_abort + 10n} {vdd} {t_abort + 10n + edge} 0)
rtap    tap_s    tap_r    1k
rabort  abort_s  abort_r  1k
xtdn    tapb0    tap_r    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtdp    tapb0    tap_r    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* abort buffer of the core
xab1p   abort_i  abort_r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xab1n   abort_i  abort_r  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xab2p   abort    abort_i  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xab2n   abort    abort_i  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Circuit, as in the core
* ----------------------------------------------------------------------------
xdetect
+ tapb0 vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vdd vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vss vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ clear
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7
+ sample8 sample9 sample10 sample11 sample12 sample13 sample14 sample15
+ sample16 sample17 sample18 sample19 sample20 sample21 sample22 sample23
+ sample24 sample25 sample26 sample27 sample28 sample29 sample30 sample31
+ done vdd vss  completion
xclear  done abort clear vdd vss  clear_timer

* ----------------------------------------------------------------------------
* Loads on clear
* ----------------------------------------------------------------------------
* Four ring stages stand for a ring filled by a stuck pulse. The first has
* its input held high, so its clear device fights a fully on pull-up stack
* for as long as clear lasts, and must hold its tap under 0.25 V, where the
* next stage no longer conducts.
xst1    vdd   out1  in1  outb1  inb1  clear  vdd vss  ps_stage
xst2    out1  out2  in2  outb2  inb2  clear  vdd vss  ps_stage
xst3    out2  out3  in3  outb3  inb3  clear  vdd vss  ps_stage
xst4    out3  out4  in4  outb4  inb4  clear  vdd vss  ps_stage

* clear gates of the other 44 ring and replica stages, the pulse former and
* hand-over flip-flops, and 20 logic inputs
xlr0   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr1   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr2   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr3   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr4   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr5   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr6   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr7   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr8   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr9   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr10  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr11  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr12  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr13  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr14  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr15  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr16  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr17  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr18  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr19  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr20  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr21  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr22  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr23  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr24  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr25  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr26  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr27  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr28  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr29  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr30  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr31  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr32  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr33  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr34  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr35  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr36  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr37  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr38  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr39  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr40  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr41  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr42  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr43  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xls0   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xls1   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xls2   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xls3   vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn0  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp0  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn1  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp1  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn2  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp2  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn3  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp3  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn4  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp4  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn5  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp5  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn6  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp6  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn7  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp7  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn8  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp8  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn9  vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp9  vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn10 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp10 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn11 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp11 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn12 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp12 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn13 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp13 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn14 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp14 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn15 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp15 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn16 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp16 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn17 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp17 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn18 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp18 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlgn19 vss  clear  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlgp19 vdd  clear  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* done to the sequencer
xldn    vss  done  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xldp    vdd  done  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* wire estimate of the core
cwclr   clear  vss  20f

.save v(vdd) v(tapb0) v(done) v(clear) v(abort) v(out1) v(sample0)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.tran 2p {t_end} 0 10p

.control
run
let h = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*0.9

meas tran clock_at    when v(tapb0)=$&h rise=1
meas tran done_at     when v(done)=$&h rise=1
meas tran clear_at    when v(clear)=$&h rise=1 td=$&clock_at
meas tran clear_low   when v(clear)=$&low rise=1 td=$&clock_at
meas tran clear_high  when v(clear)=$&high rise=1 td=$&clock_at
meas tran clear_off   when v(clear)=$&h fall=1 td=$&clear_at
meas tran done_off    when v(done)=$&h fall=1 td=$&done_at
meas tran sample_off  when v(sample0)=$&h fall=1 td=$&done_at
meas tran stage_off   when v(out1)=$&h fall=1 td=$&done_at
meas tran stage_held  min v(out1) from=$&clear_at to=$&clear_off
meas tran abort_at    when v(abort)=$&h rise=1 td=$&clock_at
meas tran abort_off   when v(abort)=$&h fall=1 td=$&abort_at
meas tran clear2_at   when v(clear)=$&h rise=1 td=$&abort_at
meas tran clear2_off  when v(clear)=$&h fall=1 td=$&abort_off

* the later of the two resets sets the margin
let reset_at = stage_off + (sample_off - stage_off) * (sample_off gt stage_off)

let clock_to_done_ps = (done_at - clock_at)*1e12
let done_to_clear_ps = (clear_at - done_at)*1e12
let clear_width_ps = (clear_off - clear_at)*1e12
let clear_edge_ps = (clear_high - clear_low)*1e12
let rearm_ps = (clear_off - done_at)*1e12
let stage_reset_ps = (stage_off - clear_at)*1e12
let stage_held_v = stage_held
let saff_reset_ps = (sample_off - clear_at)*1e12
let reset_margin_ps = (clear_off - reset_at)*1e12
let done_fall_ps = (done_off - clear_at)*1e12
let abort_to_clear_ps = (clear2_at - abort_at)*1e12
let abort_release_ps = (clear2_off - abort_off)*1e12
print clock_to_done_ps done_to_clear_ps clear_width_ps clear_edge_ps rearm_ps stage_reset_ps stage_held_v saff_reset_ps reset_margin_ps done_fall_ps abort_to_clear_ps abort_release_ps
.endc

.end
