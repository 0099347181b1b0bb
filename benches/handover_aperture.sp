wrasse-tdc handover aperture bench: stop phases that DFF1 leaves unresolved at DFF2's clock
* ----------------------------------------------------------------------------
* handover_aperture.sp  DFF1 window unresolved at the DFF2 clock edge
* ----------------------------------------------------------------------------

.include ../spice/saff.spice
.include ../spice/coarse_ring.spice
.include ../spice/handover.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The ring starts at t_run and DFF1 takes its first clock about 22 stage
* delays later. The stop edge at t_stop is searched by bisection, once for
* each side of the window in which q1 - qb1 is still within half the supply
* of zero when DFF2's clock crosses half the supply.
.param t_run  = 0.5n
.param t_stop = 10n
.param edge   = 30p

vdd     vdd      0  {vdd}
vss     vss      0  0
vrun    run_s    0  pwl(0 0 {t_run} 0 {t_run + edge} {vdd})
vstop   stop_s   0  pwl(0 0 {t_stop} 0 {t_stop + edge} {vdd})
vclear  clear_s  0  pwl(0 {vdd} 0.3n {vdd} {0.3n + edge} 0)

* drivers, two inverters each as in the pulse former and the core
rrun    run_s    run_r    1k
rstop   stop_s   stop_r   1k
rclear  clear_s  clear_r  2k
xbrun   run_r    run      vdd vss  buffer
xbstop  stop_r   stop_c   vdd vss  buffer
xbclr   clear_r  clear    vdd vss  buffer

.subckt buffer in out vdd vss
xp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* Calibration inputs low, so DFF1 samples as in a conversion. The count bit
* only acts in calibration and is tied low.
xring   run resid_end count dff1_clk dff2_clk cal_tap gate_tap vdd vss  coarse_ring
xhand   stop_c dff1_clk dff2_clk gate_tap vss vss vss vss clear resid_end vdd vss  handover
clcount count    vss  2f
clstopc stop_c   vss  3f

.csparam half = {vdd/2}
.save v(dff1_clk) v(dff2_clk) v(stop_c) v(xhand.q1) v(xhand.qb1)

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
.control
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* reference run, no stop: DFF1 and DFF2 clock edges and the period
tran 1p 3.5n
meas tran clock1 when v(dff1_clk)=half rise=1
meas tran clock2 when v(dff2_clk)=half rise=1
meas tran clock2b when v(dff2_clk)=half rise=2
let period = clock2b - clock2
let t_end = clock2 + 20p

* delay from the stop source to stop_c
alterparam t_stop = 1n
reset
tran 1p 1.5n
meas tran stop_edge when v(stop_c)=half rise=1
let stop_delay = stop_edge - 1n

* the two sides of the window
let side = 0
let found0 = 0
let found1 = 0
while side < 2
  if side = 0
    let target = half
  else
    let target = -half
  end
  let low = clock1 - stop_delay - 200p
  let high = clock1 - stop_delay + 200p
  let checks = 0
  while high - low > 1e-20
    let trial = (low + high) / 2
    alterparam t_stop = $&trial
    reset
    tran 1p $&t_end
    meas tran clock2_now when v(dff2_clk)=half rise=1
    meas tran split find v(xhand.q1,xhand.qb1) at=$&clock2_now
    if split > target
      let low = trial
    else
      let high = trial
    end
    let checks = checks + 1
  end
  if side = 0
    let found0 = (low + high) / 2
  else
    let found1 = (low + high) / 2
  end
  let side = side + 1
end

* both ends of the bracket must give the two outcomes
let early = found0 - 200p
alterparam t_stop = $&early
reset
tran 1p $&t_end
meas tran split_early find v(xhand.q1,xhand.qb1) at=$&clock2
let late = found1 + 200p
alterparam t_stop = $&late
reset
tran 1p $&t_end
meas tran split_late find v(xhand.q1,xhand.qb1) at=$&clock2

let window = found1 - found0
let share = 100 * window / period
let flip = (found0 + stop_delay - clock1) * 1e12
let period_ns = period * 1e9
let spacing_ps = (clock2 - clock1) * 1e12
let window_fs = window * 1e15
echo "period_ns = $&period_ns"
echo "dff_spacing_ps = $&spacing_ps"
echo "flip_ps = $&flip"
echo "split_early_v = $&split_early"
echo "split_late_v = $&split_late"
echo "window_fs = $&window_fs"
echo "unresolved_pct = $&share"
rusage time
.endc

.end
