wrasse-tdc saff block bench: clock to q and regeneration time constant
* ----------------------------------------------------------------------------
* saff.sp             Flip-flop clock to q and metastable resolution
* ----------------------------------------------------------------------------

.include ../../spice/saff.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The flip-flop under test sits as DFF2 of the hand-over pair: its data is
* q1 and qb1 of a first saff, which a clean edge on clka sets. Its own clock
* clkb follows clka by an offset that the control section moves. Both
* flip-flops are reset at the start of every run.
.param edge    = 30p
.param t_clka  = 1n
.param t_end   = 4.5n

vdd     vdd      0  {vdd}
vss     vss      0  0

vclka   clka_s   0  pulse(0 {vdd} {t_clka} {edge} {edge} 5n 10n)
vclkb   clkb_s   0  pulse(0 {vdd} {t_clka + 400p} {edge} {edge} 5n 10n)
vrst    rst_s    0  pwl(0 {vdd} 0.4n {vdd} {0.4n + edge} 0)
rclka   clka_s   clka_r   1k
rclkb   clkb_s   clkb_r   1k
rrst    rst_s    rst_r    1k

* coarse ring tap buffers as clock drivers
xkaan   clka_b   clka_r   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkaap   clka_b   clka_r   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkacn   clka     clka_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkacp   clka     clka_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xkban   clkb_b   clkb_r   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkbap   clkb_b   clkb_r   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkbcn   clkb     clkb_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkbcp   clkb     clkb_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwka    clka     vss  1.5f
cwkb    clkb     vss  1.5f

* clear buffer
xrsan   rst_b    rst_r    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsap   rst_b    rst_r    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrsbn   rst      rst_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrsbp   rst      rst_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Flip-flops and loads, as in the hand-over pair
* ----------------------------------------------------------------------------
xdff1   vdd  vss  clka  vss  rst  q1  qb1  vdd  vss  saff
xdff2   q1   qb1  clkb  vss  rst  q2  qb2  vdd  vss  saff
cwq1    q1   vss  0.5f
cwqb1   qb1  vss  0.5f

* resid_end buffer on q2 and its dummy on qb2
xbran   rm   q2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbrap   rm   q2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbdan   dm   qb2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbdap   dm   qb2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbrbn   vss  rm   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbrbp   vdd  rm   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
cwrm    rm   vss  0.5f
cwdm    dm   vss  0.5f

.save v(vdd) v(clkb) v(q2) v(qb2)

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------
.control
setplot const
let supply = 0
let h = 0
let td = 0
let early = 0.8n
let late = 1.4n
let resolve_30ps = 0
let resolve_10ps = 0
let resolve_3ps = 0
let resolve_1ps = 0
let resolve_300fs = 0
let resolve_100fs = 0
setplot

* clean run, q1 settled long before clkb
tran 1p 4.5n 0 5p
let const.supply = v(vdd)[0]
let const.h = const.supply/2
meas tran clkb_at  when v(clkb)=$&const.h rise=1
meas tran q_at     when v(q2)=$&const.h rise=1
meas tran qb_at    when v(qb2)=$&const.h fall=1
let clk_q_ps = (q_at - clkb_at)*1e12
let clk_qb_ps = (qb_at - clkb_at)*1e12
print clk_q_ps clk_qb_ps
destroy

* the clkb delay at which q2 just rises, by bisection
repeat 46
  let const.td = (const.early + const.late)/2
  alter @vclkb[pulse] = [ 0 $&const.supply $&const.td 30p 30p 5n 10n ]
  tran 1p 4.5n 0 5p
  meas tran q_end find v(q2) at=4.4n
  if q_end > const.h
    let const.late = const.td
  else
    let const.early = const.td
  end
  destroy
end

* q2 resolution with clkb 30 ps to 100 fs later than that delay
let const.td = const.late + 30e-12
alter @vclkb[pulse] = [ 0 $&const.supply $&const.td 30p 30p 5n 10n ]
tran 1p 4.5n 0 5p
meas tran clkb_at  when v(clkb)=$&const.h rise=1
meas tran q_at     when v(q2)=$&const.h rise=1
let const.resolve_30ps = (q_at - clkb_at)*1e12
destroy

let const.td = const.late + 10e-12
alter @vclkb[pulse] = [ 0 $&const.supply $&const.td 30p 30p 5n 10n ]
tran 1p 4.5n 0 5p
meas tran clkb_at  when v(clkb)=$&const.h rise=1
meas tran q_at     when v(q2)=$&const.h rise=1
let const.resolve_10ps = (q_at - clkb_at)*1e12
destroy

let const.td = const.late + 3e-12
alter @vclkb[pulse] = [ 0 $&const.supply $&const.td 30p 30p 5n 10n ]
tran 1p 4.5n 0 5p
meas tran clkb_at  when v(clkb)=$&const.h rise=1
meas tran q_at     when v(q2)=$&const.h rise=1
let const.resolve_3ps = (q_at - clkb_at)*1e12
destroy

let const.td = const.late + 1e-12
alter @vclkb[pulse] = [ 0 $&const.supply $&const.td 30p 30p 5n 10n ]
tran 1p 4.5n 0 5p
meas tran clkb_at  when v(clkb)=$&const.h rise=1
meas tran q_at     when v(q2)=$&const.h rise=1
let const.resolve_1ps = (q_at - clkb_at)*1e12
destroy

let const.td = const.late + 0.3e-12
alter @vclkb[pulse] = [ 0 $&const.supply $&const.td 30p 30p 5n 10n ]
tran 1p 4.5n 0 5p
meas tran clkb_at  when v(clkb)=$&const.h rise=1
meas tran q_at     when v(q2)=$&const.h rise=1
let const.resolve_300fs = (q_at - clkb_at)*1e12
destroy

let const.td = const.late + 0.1e-12
alter @vclkb[pulse] = [ 0 $&const.supply $&const.td 30p 30p 5n 10n ]
tran 1p 4.5n 0 5p
meas tran clkb_at  when v(clkb)=$&const.h rise=1
meas tran q_at     when v(q2)=$&const.h rise=1
let const.resolve_100fs = (q_at - clkb_at)*1e12

let resolve_30ps_ps = const.resolve_30ps
let resolve_10ps_ps = const.resolve_10ps
let resolve_3ps_ps = const.resolve_3ps
let resolve_1ps_ps = const.resolve_1ps
let resolve_300fs_ps = const.resolve_300fs
let resolve_100fs_ps = const.resolve_100fs
let tau_ps = (resolve_100fs_ps - resolve_1ps_ps)/ln(10)
print resolve_30ps_ps resolve_10ps_ps resolve_3ps_ps resolve_1ps_ps resolve_300fs_ps resolve_100fs_ps tau_ps
.endc

.end
