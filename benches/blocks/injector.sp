wrasse-tdc injector block bench: offset pulse and margin for a zero and a 1 ns input
* ----------------------------------------------------------------------------
* injector.sp         Offset width, replica stage delay and margin
* ----------------------------------------------------------------------------

.include ../../spice/ps_stage.spice
.include ../../spice/injector.spice

* ----------------------------------------------------------------------------
* Timeline (ns)
* ----------------------------------------------------------------------------
* A zero input (lead and trail together), then a 1 ns input. Lead and trail
* fall with each clear, as the pulse former's flip-flops do. The width of
* inj is taken at half supply, which is not where the entry stage switches,
* so the offset margin is left to the ring bench's zero-input code.
.param edge     = 30p
.param t_zero   = 2n
.param t_clear1 = 8n
.param t_one    = 12n
.param t_clear2 = 19n
.param t_end    = 22n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0

vlead   lead_s   0  pwl(0 0 {t_zero} 0 {t_zero + edge} {vdd} {t_clear1 + 0.3n} {vdd} {t_clear1 + 0.3n + edge} 0
+  {t_one} 0 {t_one + edge} {vdd} {t_clear2 + 0.3n} {vdd} {t_clear2 + 0.3n + edge} 0)
vtrail  trail_s  0  pwl(0 0 {t_zero} 0 {t_zero + edge} {vdd} {t_clear1 + 0.3n} {vdd} {t_clear1 + 0.3n + edge} 0
+  {t_one + 1n} 0 {t_one + 1n + edge} {vdd} {t_clear2 + 0.3n} {vdd} {t_clear2 + 0.3n + edge} 0)
vclear  clear_s  0  pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0
+  {t_clear1} 0 {t_clear1 + edge} {vdd} {t_clear1 + 1.4n} {vdd} {t_clear1 + 1.4n + edge} 0
+  {t_clear2} 0 {t_clear2 + edge} {vdd} {t_clear2 + 1.4n} {vdd} {t_clear2 + 1.4n + edge} 0)
rlead   lead_s   lead_r   1k
rtrail  trail_s  trail_r  1k
rclear  clear_s  clear_r  1k

* output buffers of the pulse former, and a clear driver
.subckt buffer in out vdd vss
xap   mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xan   mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp   out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbn   out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
xblead  lead_r   lead   vdd vss  buffer
xbtrail trail_r  trail  vdd vss  buffer
xbclear clear_r  clear  vdd vss  buffer
cwlead  lead   vss  2f
cwtrail trail  vss  2f

* ----------------------------------------------------------------------------
* Circuit and load
* ----------------------------------------------------------------------------
xinj    lead trail clear inj vdd vss  injector

* inj input of the ring's entry stage
xlip    vdd  inj  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.125 l=0.35 ad=0.616 as=0.616 pd=4.83 ps=4.83
xlin    vss  inj  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.70  l=0.23 ad=0.203 as=0.203 pd=1.98 ps=1.98
cwinj   inj  vss  2f

.save v(vdd) v(lead) v(trail) v(inj) v(xinj.rep4) v(xinj.rep12)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.tran 2p {t_end} 0 10p

.control
run
let h = v(vdd)[0]/2

meas tran lead0_at  when v(lead)=$&h rise=1
meas tran lead1_at  when v(lead)=$&h rise=2
meas tran inj0_on   when v(inj)=$&h rise=1 td=$&lead0_at
meas tran inj0_off  when v(inj)=$&h fall=1 td=$&inj0_on
meas tran inj1_on   when v(inj)=$&h rise=1 td=$&lead1_at
meas tran inj1_off  when v(inj)=$&h fall=1 td=$&inj1_on
meas tran rep4_at   when v(xinj.rep4)=$&h rise=1
meas tran rep12_at  when v(xinj.rep12)=$&h rise=1

* replica stage delay on the rising tap edge, the ring's leading edge
let lead_to_inj_ps = (inj0_on - lead0_at)*1e12
let offset_ps = (inj0_off - inj0_on)*1e12
let stage_ps = (rep12_at - rep4_at)/8*1e12
let offset_stages = offset_ps/stage_ps
let gain_error_ps = (inj1_off - inj1_on)*1e12 - offset_ps - 1000
print lead_to_inj_ps offset_ps stage_ps offset_stages gain_error_ps
.endc

.end
