inv_delay
* ----------------------------------------------------------------------------
* inv_delay.sp        Inverter rise and fall delay at fan-out 1 and 4
* ----------------------------------------------------------------------------
* CORNER, CELSIUS and SUPPLY are replaced by model/tables.py before the run.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp CELSIUS
.param vdd=SUPPLY

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt inv in out vdd vss wn=0.42 wp=0.84 l=0.15
* sizes are the swept parameters of the table
xp  out  in  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp} l={l}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn  out  in  vss  vss  sky130_fd_pr__nfet_01v8  w={wn} l={l}
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

* Two inverters of the same size shape the input edge. The stage ahead of the
* measured inverter carries the same fan-out, so the input slope matches it.
.subckt chain_fo1 src vdd vss wn=0.42 wp=0.84 l=0.15
xa    src  a    vdd  vss  inv  wn={wn} wp={wp} l={l}
xb    a    in   vdd  vss  inv  wn={wn} wp={wp} l={l}
xdut  in   out  vdd  vss  inv  wn={wn} wp={wp} l={l}
xl1   out  o1   vdd  vss  inv  wn={wn} wp={wp} l={l}

* wire estimates
cwa   a    vss  0.5f
cwin  in   vss  0.5f
cwout out  vss  0.5f
cwo1  o1   vss  0.5f
.ends

.subckt chain_fo4 src vdd vss wn=0.42 wp=0.84 l=0.15
xa    src  a    vdd  vss  inv  wn={wn} wp={wp} l={l}
xb    a    in   vdd  vss  inv  wn={wn} wp={wp} l={l}
xs1   in   s1   vdd  vss  inv  wn={wn} wp={wp} l={l}
xs2   in   s2   vdd  vss  inv  wn={wn} wp={wp} l={l}
xs3   in   s3   vdd  vss  inv  wn={wn} wp={wp} l={l}
xdut  in   out  vdd  vss  inv  wn={wn} wp={wp} l={l}
xl1   out  o1   vdd  vss  inv  wn={wn} wp={wp} l={l}
xl2   out  o2   vdd  vss  inv  wn={wn} wp={wp} l={l}
xl3   out  o3   vdd  vss  inv  wn={wn} wp={wp} l={l}
xl4   out  o4   vdd  vss  inv  wn={wn} wp={wp} l={l}

* wire estimates
cwa   a    vss  0.5f
cwin  in   vss  1f
cwout out  vss  1f
cws1  s1   vss  0.5f
cws2  s2   vss  0.5f
cws3  s3   vss  0.5f
cwo1  o1   vss  0.5f
cwo2  o2   vss  0.5f
cwo3  o3   vss  0.5f
cwo4  o4   vss  0.5f
.ends

* ----------------------------------------------------------------------------
* Chains, named wn_wp_l_fanout in hundredths of a micron
* ----------------------------------------------------------------------------

vdd   vdd  0  {vdd}
vsrc  src  0  pulse(0 {vdd} 0.2n 30p 30p 1n 2n)

xc042_042_015_1  src  vdd  0  chain_fo1  wn=0.42 wp=0.42 l=0.15
xc042_042_015_4  src  vdd  0  chain_fo4  wn=0.42 wp=0.42 l=0.15
xc042_084_015_1  src  vdd  0  chain_fo1  wn=0.42 wp=0.84 l=0.15
xc042_084_015_4  src  vdd  0  chain_fo4  wn=0.42 wp=0.84 l=0.15
xc042_126_015_1  src  vdd  0  chain_fo1  wn=0.42 wp=1.26 l=0.15
xc042_126_015_4  src  vdd  0  chain_fo4  wn=0.42 wp=1.26 l=0.15
xc084_168_015_1  src  vdd  0  chain_fo1  wn=0.84 wp=1.68 l=0.15
xc084_168_015_4  src  vdd  0  chain_fo4  wn=0.84 wp=1.68 l=0.15
xc042_042_025_1  src  vdd  0  chain_fo1  wn=0.42 wp=0.42 l=0.25
xc042_042_025_4  src  vdd  0  chain_fo4  wn=0.42 wp=0.42 l=0.25
xc042_084_025_1  src  vdd  0  chain_fo1  wn=0.42 wp=0.84 l=0.25
xc042_084_025_4  src  vdd  0  chain_fo4  wn=0.42 wp=0.84 l=0.25
xc042_126_025_1  src  vdd  0  chain_fo1  wn=0.42 wp=1.26 l=0.25
xc042_126_025_4  src  vdd  0  chain_fo4  wn=0.42 wp=1.26 l=0.25
xc084_168_025_1  src  vdd  0  chain_fo1  wn=0.84 wp=1.68 l=0.25
xc084_168_025_4  src  vdd  0  chain_fo4  wn=0.84 wp=1.68 l=0.25

* ----------------------------------------------------------------------------
* Delays at half supply
* ----------------------------------------------------------------------------

.meas tran fall_042_042_015_1 trig v(xc042_042_015_1.in) val={vdd/2} rise=1 targ v(xc042_042_015_1.out) val={vdd/2} fall=1
.meas tran rise_042_042_015_1 trig v(xc042_042_015_1.in) val={vdd/2} fall=1 targ v(xc042_042_015_1.out) val={vdd/2} rise=1
.meas tran fall_042_042_015_4 trig v(xc042_042_015_4.in) val={vdd/2} rise=1 targ v(xc042_042_015_4.out) val={vdd/2} fall=1
.meas tran rise_042_042_015_4 trig v(xc042_042_015_4.in) val={vdd/2} fall=1 targ v(xc042_042_015_4.out) val={vdd/2} rise=1
.meas tran fall_042_084_015_1 trig v(xc042_084_015_1.in) val={vdd/2} rise=1 targ v(xc042_084_015_1.out) val={vdd/2} fall=1
.meas tran rise_042_084_015_1 trig v(xc042_084_015_1.in) val={vdd/2} fall=1 targ v(xc042_084_015_1.out) val={vdd/2} rise=1
.meas tran fall_042_084_015_4 trig v(xc042_084_015_4.in) val={vdd/2} rise=1 targ v(xc042_084_015_4.out) val={vdd/2} fall=1
.meas tran rise_042_084_015_4 trig v(xc042_084_015_4.in) val={vdd/2} fall=1 targ v(xc042_084_015_4.out) val={vdd/2} rise=1
.meas tran fall_042_126_015_1 trig v(xc042_126_015_1.in) val={vdd/2} rise=1 targ v(xc042_126_015_1.out) val={vdd/2} fall=1
.meas tran rise_042_126_015_1 trig v(xc042_126_015_1.in) val={vdd/2} fall=1 targ v(xc042_126_015_1.out) val={vdd/2} rise=1
.meas tran fall_042_126_015_4 trig v(xc042_126_015_4.in) val={vdd/2} rise=1 targ v(xc042_126_015_4.out) val={vdd/2} fall=1
.meas tran rise_042_126_015_4 trig v(xc042_126_015_4.in) val={vdd/2} fall=1 targ v(xc042_126_015_4.out) val={vdd/2} rise=1
.meas tran fall_084_168_015_1 trig v(xc084_168_015_1.in) val={vdd/2} rise=1 targ v(xc084_168_015_1.out) val={vdd/2} fall=1
.meas tran rise_084_168_015_1 trig v(xc084_168_015_1.in) val={vdd/2} fall=1 targ v(xc084_168_015_1.out) val={vdd/2} rise=1
.meas tran fall_084_168_015_4 trig v(xc084_168_015_4.in) val={vdd/2} rise=1 targ v(xc084_168_015_4.out) val={vdd/2} fall=1
.meas tran rise_084_168_015_4 trig v(xc084_168_015_4.in) val={vdd/2} fall=1 targ v(xc084_168_015_4.out) val={vdd/2} rise=1
.meas tran fall_042_042_025_1 trig v(xc042_042_025_1.in) val={vdd/2} rise=1 targ v(xc042_042_025_1.out) val={vdd/2} fall=1
.meas tran rise_042_042_025_1 trig v(xc042_042_025_1.in) val={vdd/2} fall=1 targ v(xc042_042_025_1.out) val={vdd/2} rise=1
.meas tran fall_042_042_025_4 trig v(xc042_042_025_4.in) val={vdd/2} rise=1 targ v(xc042_042_025_4.out) val={vdd/2} fall=1
.meas tran rise_042_042_025_4 trig v(xc042_042_025_4.in) val={vdd/2} fall=1 targ v(xc042_042_025_4.out) val={vdd/2} rise=1
.meas tran fall_042_084_025_1 trig v(xc042_084_025_1.in) val={vdd/2} rise=1 targ v(xc042_084_025_1.out) val={vdd/2} fall=1
.meas tran rise_042_084_025_1 trig v(xc042_084_025_1.in) val={vdd/2} fall=1 targ v(xc042_084_025_1.out) val={vdd/2} rise=1
.meas tran fall_042_084_025_4 trig v(xc042_084_025_4.in) val={vdd/2} rise=1 targ v(xc042_084_025_4.out) val={vdd/2} fall=1
.meas tran rise_042_084_025_4 trig v(xc042_084_025_4.in) val={vdd/2} fall=1 targ v(xc042_084_025_4.out) val={vdd/2} rise=1
.meas tran fall_042_126_025_1 trig v(xc042_126_025_1.in) val={vdd/2} rise=1 targ v(xc042_126_025_1.out) val={vdd/2} fall=1
.meas tran rise_042_126_025_1 trig v(xc042_126_025_1.in) val={vdd/2} fall=1 targ v(xc042_126_025_1.out) val={vdd/2} rise=1
.meas tran fall_042_126_025_4 trig v(xc042_126_025_4.in) val={vdd/2} rise=1 targ v(xc042_126_025_4.out) val={vdd/2} fall=1
.meas tran rise_042_126_025_4 trig v(xc042_126_025_4.in) val={vdd/2} fall=1 targ v(xc042_126_025_4.out) val={vdd/2} rise=1
.meas tran fall_084_168_025_1 trig v(xc084_168_025_1.in) val={vdd/2} rise=1 targ v(xc084_168_025_1.out) val={vdd/2} fall=1
.meas tran rise_084_168_025_1 trig v(xc084_168_025_1.in) val={vdd/2} fall=1 targ v(xc084_168_025_1.out) val={vdd/2} rise=1
.meas tran fall_084_168_025_4 trig v(xc084_168_025_4.in) val={vdd/2} rise=1 targ v(xc084_168_025_4.out) val={vdd/2} fall=1
.meas tran rise_084_168_025_4 trig v(xc084_168_025_4.in) val={vdd/2} fall=1 targ v(xc084_168_025_4.out) val={vdd/2} rise=1

.tran 1p 2.4n

.control
set num_threads=1
run
.endc

.end
