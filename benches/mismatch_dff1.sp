wrasse-tdc mismatch bench: flip point of DFF1 in the hand-over pair
* ----------------------------------------------------------------------------
* mismatch_dff1.sp    Data-to-clock offset at which DFF1 flips
* ----------------------------------------------------------------------------

.include ../spice/saff.spice
.include ../spice/handover.spice

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* Clock and data are sines of 1 ns and 1.002 ns, squared by two inverters
* each, so that the data moves 2 ps later against the clock in every cycle.
* At the pins of DFF1 the first trial comes 9 ps (ff_cold) to 27 ps (ss_hot)
* after the clock edge and the last about 158 ps later. The clock stays high
* for 0.5 ns, longer than DFF1 takes to resolve at ss, as in the channel,
* where the coarse ring's half period is 0.33 to 0.62 ns.
.param period = 1n
.param step   = 2p
.param lag    = -25p
.param t_end  = 82n

vdd     vdd      0  {vdd}
vss     vss      0  0
vclock  clock_s  0  sin({vdd/2} {vdd/2} {1/period} 0)
vstop   stop_s   0  sin({vdd/2} {vdd/2} {1/(period + step)} {lag})

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* drivers, two inverters each
xcan    clock_m  clock_s  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcap    clock_m  clock_s  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcbn    coarse0  clock_m  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcbp    coarse0  clock_m  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsan    stop_m   stop_s   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsap    stop_m   stop_s   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsbn    stop_c   stop_m   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsbp    stop_c   stop_m   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* DFF2's clock, cal_set and clear are held low, so DFF1 alone evaluates
xhand   stop_c coarse0 vss vss vss vss vss vss vss resid_end vdd vss  handover

.save v(coarse0) v(stop_c) v(xhand.xdff1.outn) v(xhand.xdff1.outp)

.tran 10p {t_end} 0 10p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata mismatch_dff1.txt v(coarse0) v(stop_c) v(xhand.xdff1.outn) v(xhand.xdff1.outp)
.endc

.end
