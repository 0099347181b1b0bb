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
* delays later. The stop edge is searched by bisection, once for each side
* of the window in which q1 - qb1 is still within half the supply of zero
* when DFF2's clock crosses half the supply. ngspice passes a value from one
* run to the next as text of six digits, so the stop is t_base plus a shift
* in ps, searched first, and a shift in attoseconds, searched around it.
.param t_run    = 0.5n
.param t_base   = 10n
.param shift_ps = 0
.param shift_as = 0
.param t_stop   = {t_base + shift_ps * 1e-12 + shift_as * 1e-18}
.param edge     = 30p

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
set numdgt = 16

* Vectors live in the plot of their run, so every figure carried from one
* run to the next is kept as a variable.
* reference run, no stop: DFF1 and DFF2 clock edges and the period
tran 1p 3.5n
meas tran clock1 when v(dff1_clk)=half rise=1
meas tran clock2 when v(dff2_clk)=half rise=1
meas tran clock2b when v(dff2_clk)=half rise=2
let period = clock2b - clock2
let spacing = clock2 - clock1
let t_end = clock2 + 20p
set clock1 = "$&clock1"
set clock2 = "$&clock2"
set period = "$&period"
set spacing = "$&spacing"
set t_end = "$&t_end"

* delay from the stop source to stop_c
alterparam t_base = 1n
reset
tran 1p 1.5n
meas tran stop_edge when v(stop_c)=half rise=1
let stop_delay = stop_edge - 1n
let base = $clock1 - stop_delay
set stop_delay = "$&stop_delay"
set base = "$&base"
alterparam t_base = $base

* the two sides of the window, each by bisection in ps, then in as
set side = 0
while $side < 2
  if $side = 0
    set target = "$&half"
  else
    let target = -half
    set target = "$&target"
  end

  alterparam shift_as = 0
  set low = -200
  set high = 200
  repeat 20
    let trial = ($low + $high) / 2
    set trial = "$&trial"
    alterparam shift_ps = $trial
    reset
    tran 1p $t_end
    meas tran clock2_now when v(dff2_clk)=half rise=1
    meas tran q_now find v(xhand.q1) at=clock2_now
    meas tran qb_now find v(xhand.qb1) at=clock2_now
    let split = q_now - qb_now
    if split > $target
      set low = "$trial"
    else
      set high = "$trial"
    end
  end
  set coarse = "$low"

  alterparam shift_ps = $coarse
  set low = -1000
  set high = 1000
  repeat 22
    let trial = ($low + $high) / 2
    set trial = "$&trial"
    alterparam shift_as = $trial
    reset
    tran 1p $t_end
    meas tran clock2_now when v(dff2_clk)=half rise=1
    meas tran q_now find v(xhand.q1) at=clock2_now
    meas tran qb_now find v(xhand.qb1) at=clock2_now
    let split = q_now - qb_now
    if split > $target
      set low = "$trial"
    else
      set high = "$trial"
    end
  end
  if $side = 0
    set coarse0 = "$coarse"
    set fine0 = "$low"
    set side = 1
  else
    set coarse1 = "$coarse"
    set fine1 = "$low"
    set side = 2
  end
end

* both ends of the search must give the two outcomes
alterparam shift_as = 0
let early = $coarse0 - 200
set early = "$&early"
alterparam shift_ps = $early
reset
tran 1p $t_end
meas tran q_now find v(xhand.q1) at=$clock2
meas tran qb_now find v(xhand.qb1) at=$clock2
let split_early = q_now - qb_now
set split_early = "$&split_early"
let late = $coarse1 + 200
set late = "$&late"
alterparam shift_ps = $late
reset
tran 1p $t_end
meas tran q_now find v(xhand.q1) at=$clock2
meas tran qb_now find v(xhand.qb1) at=$clock2
let split_late = q_now - qb_now

* A clean stop on either side must give a full outcome at DFF2's clock, or
* the criterion does not apply and no window is printed.
if split_late > -half
  echo "aperture: a late stop leaves q1 - qb1 at $&split_late V, no window"
  quit 1
end
if $split_early < $&half
  echo "aperture: an early stop leaves q1 - qb1 at $split_early V, no window"
  quit 1
end

let window_fs = ($coarse1 - $coarse0) * 1e3 + ($fine1 - $fine0) * 1e-3
let unresolved_pct = 100 * window_fs * 1e-15 / $period
let flip_ps = $coarse0
let period_ns = $period * 1e9
let dff_spacing_ps = $spacing * 1e12
echo "period_ns = $&period_ns"
echo "dff_spacing_ps = $&dff_spacing_ps"
echo "flip_ps = $&flip_ps"
echo "split_early_v = $split_early"
echo "split_late_v = $&split_late"
echo "window_fs = $&window_fs"
echo "unresolved_pct = $&unresolved_pct"
rusage time
.endc

.end
