stage_chain
* ----------------------------------------------------------------------------
* stage_chain.sp      Lead and trail half delays of the bare ring stage
* ----------------------------------------------------------------------------
* CORNER, CELSIUS and SUPPLY are replaced by model/stage_table.py before the
* run. Each node inverter output carries the ring's load: a flip-flop clock
* input, a data input, a lap-output gate and 1 fF.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp CELSIUS
.param vdd=SUPPLY
.include ../../../../spice/ps_stage.spice

.subckt node_load node vdd vss
xcn   vss   node  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xcp0  vdd   node  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp1  vdd   node  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp2  vdd   node  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp3  vdd   node  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd    vss   node  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgn   vss   node  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp   vdd   node  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw    node  vss   1f
.ends

vdd   vdd  0  {vdd}
vclr  clear 0  0

* a 1 ns pulse through two inverters gives the first stage a real edge
vin   in_s 0  pwl(0 0 0.5n 0 0.53n {vdd} 1.5n {vdd} 1.53n 0)
rin   in_s a0 1k
xd1n  a1  a0  0    0    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1p  a1  a0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xd2n  t0  a1  0    0    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2p  t0  a1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

xs1   t0   t1   i1   tb1   ib1   clear vdd 0  ps_stage
xlt1  tb1   vdd 0  node_load
xli1  ib1   vdd 0  node_load
xs2   t1   t2   i2   tb2   ib2   clear vdd 0  ps_stage
xlt2  tb2   vdd 0  node_load
xli2  ib2   vdd 0  node_load
xs3   t2   t3   i3   tb3   ib3   clear vdd 0  ps_stage
xlt3  tb3   vdd 0  node_load
xli3  ib3   vdd 0  node_load
xs4   t3   t4   i4   tb4   ib4   clear vdd 0  ps_stage
xlt4  tb4   vdd 0  node_load
xli4  ib4   vdd 0  node_load
xs5   t4   t5   i5   tb5   ib5   clear vdd 0  ps_stage
xlt5  tb5   vdd 0  node_load
xli5  ib5   vdd 0  node_load
xs6   t5   t6   i6   tb6   ib6   clear vdd 0  ps_stage
xlt6  tb6   vdd 0  node_load
xli6  ib6   vdd 0  node_load
xs7   t6   t7   i7   tb7   ib7   clear vdd 0  ps_stage
xlt7  tb7   vdd 0  node_load
xli7  ib7   vdd 0  node_load
xs8   t7   t8   i8   tb8   ib8   clear vdd 0  ps_stage
xlt8  tb8   vdd 0  node_load
xli8  ib8   vdd 0  node_load
xs9   t8   t9   i9   tb9   ib9   clear vdd 0  ps_stage
xlt9  tb9   vdd 0  node_load
xli9  ib9   vdd 0  node_load
xs10  t9   t10  i10  tb10  ib10  clear vdd 0  ps_stage
xlt10 tb10  vdd 0  node_load
xli10 ib10  vdd 0  node_load

.tran 1p 4n

.control
set num_threads=1
run
let h = v(vdd)[0]/2

* stages 5 to 8: settled edges, away from both ends of the chain
meas tran r_t4 when v(t4)=$&h rise=1
meas tran f_t4 when v(t4)=$&h fall=1
meas tran r_i5 when v(i5)=$&h rise=1
meas tran f_i5 when v(i5)=$&h fall=1
meas tran r_t5 when v(t5)=$&h rise=1
meas tran f_t5 when v(t5)=$&h fall=1
meas tran r_t5 when v(t5)=$&h rise=1
meas tran f_t5 when v(t5)=$&h fall=1
meas tran r_i6 when v(i6)=$&h rise=1
meas tran f_i6 when v(i6)=$&h fall=1
meas tran r_t6 when v(t6)=$&h rise=1
meas tran f_t6 when v(t6)=$&h fall=1
meas tran r_t6 when v(t6)=$&h rise=1
meas tran f_t6 when v(t6)=$&h fall=1
meas tran r_i7 when v(i7)=$&h rise=1
meas tran f_i7 when v(i7)=$&h fall=1
meas tran r_t7 when v(t7)=$&h rise=1
meas tran f_t7 when v(t7)=$&h fall=1
meas tran r_t7 when v(t7)=$&h rise=1
meas tran f_t7 when v(t7)=$&h fall=1
meas tran r_i8 when v(i8)=$&h rise=1
meas tran f_i8 when v(i8)=$&h fall=1
meas tran r_t8 when v(t8)=$&h rise=1
meas tran f_t8 when v(t8)=$&h fall=1

* leading edge: inner falls (xn1), out rises (xp2 stack)
* trailing edge: inner rises (xp1 stack), out falls (xn2)
let n_lead_ps = ((f_i5 - r_t4) + (f_i6 - r_t5) + (f_i7 - r_t6) + (f_i8 - r_t7))/4*1e12
let p_lead_ps = ((r_t5 - f_i5) + (r_t6 - f_i6) + (r_t7 - f_i7) + (r_t8 - f_i8))/4*1e12
let p_trail_ps = ((r_i5 - f_t4) + (r_i6 - f_t5) + (r_i7 - f_t6) + (r_i8 - f_t7))/4*1e12
let n_trail_ps = ((f_t5 - r_i5) + (f_t6 - r_i6) + (f_t7 - r_i7) + (f_t8 - r_i8))/4*1e12
let stage_ps = (n_lead_ps + p_lead_ps + p_trail_ps + n_trail_ps)/2
let nfet_ps = n_lead_ps - n_trail_ps
let pfet_ps = p_lead_ps - p_trail_ps
let lsb_ps = nfet_ps + pfet_ps
print n_lead_ps p_lead_ps p_trail_ps n_trail_ps stage_ps nfet_ps pfet_ps lsb_ps
.endc

.end
