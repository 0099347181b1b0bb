* ----------------------------------------------------------------------------
* tdc_core.spice      Analog core of one wrasse-tdc channel
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt tdc_core start stop arm mode cal_zero cal_set cal_hold abort sample0 sample1
+ sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 sample10
+ sample11 sample12 sample13 sample14 sample15 sample16 sample17 sample18
+ sample19 sample20 sample21 sample22 sample23 sample24 sample25 sample26
+ sample27 sample28 sample29 sample30 sample31 done clear busy start_flag handed
+ lap_a lap_b cnt0 cnt1 vdd vss

* ---------------------------------------------------------------------------
* Control inputs from the sequencer
* ---------------------------------------------------------------------------
* every logic input gets a two-inverter buffer, so the sequencer's cells
* see one small gate and the core sees a real edge
xarm1p  arm_i    arm      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xarm1n  arm_i    arm      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xarm2p  arm_c    arm_i    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xarm2n  arm_c    arm_i    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmod1p  mode_i   mode     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmod1n  mode_i   mode     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmod2p  mode_c   mode_i   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmod2n  mode_c   mode_i   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xcal1p  cal_i    cal_zero vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xcal1n  cal_i    cal_zero vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xcal2p  cal_c    cal_i    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xcal2n  cal_c    cal_i    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xset1p  set_i    cal_set  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xset1n  set_i    cal_set  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xset2p  set_c    set_i    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xset2n  set_c    set_i    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhld1p  hold_i   cal_hold vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xhld1n  hold_i   cal_hold vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhld2p  hold_c   hold_i   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xhld2n  hold_c   hold_i   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xabt1p  abort_i  abort    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xabt1n  abort_i  abort    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xabt2p  abort_c  abort_i  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xabt2n  abort_c  abort_i  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Pulse former and injector
* ---------------------------------------------------------------------------
xformer  start stop arm_c mode_c cal_c hold_c cal_tap resid_end clear
+        lead trail run stop_c busy vdd vss  pulse_former
xinject  lead trail clear inj vdd vss  injector

* ---------------------------------------------------------------------------
* Shrinking ring and completion
* ---------------------------------------------------------------------------
xring    inj clear tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10
+ tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22
+ tapb23 tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31 innerb0 innerb1 innerb2
+ innerb3 innerb4 innerb5 innerb6 innerb7 innerb8 innerb9 innerb10 innerb11 innerb12
+ innerb13 innerb14 innerb15 innerb16 innerb17 innerb18 innerb19 innerb20 innerb21
+ innerb22 innerb23 innerb24 innerb25 innerb26 innerb27 innerb28 innerb29 innerb30
+ innerb31 lap_a lap_b vdd vss ps_ring
xdetect  tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12
+ tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23 tapb24
+ tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31 innerb0 innerb1 innerb2 innerb3 innerb4
+ innerb5 innerb6 innerb7 innerb8 innerb9 innerb10 innerb11 innerb12 innerb13 innerb14
+ innerb15 innerb16 innerb17 innerb18 innerb19 innerb20 innerb21 innerb22 innerb23
+ innerb24 innerb25 innerb26 innerb27 innerb28 innerb29 innerb30 innerb31 clear
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8
+ sample9 sample10 sample11 sample12 sample13 sample14 sample15 sample16
+ sample17 sample18 sample19 sample20 sample21 sample22 sample23 sample24
+ sample25 sample26 sample27 sample28 sample29 sample30 sample31 done
+ vdd vss completion
xclear   done abort_c clear vdd vss  clear_timer

* ---------------------------------------------------------------------------
* Coarse ring, hand-over and count bits
* ---------------------------------------------------------------------------
* Rising edges of the fifteen-stage ring, in stage delays after en rises:
*   node 4   count       20, 50, ...
*   node 6   DFF1        22, 52, ...
*   node 14  DFF2        30, 60, ...
*   node 7   cal stop     8, 38, ...
*   node 11  gate tap    12, 42, ...
* DFF2 follows DFF1 by a quarter period. Its output stops the ring about
* twelve stage delays later, half-way between the count node's falling edge
* (35) and its rising edge (50), so the count is the same whatever the
* flip-flops' own delays. The calibration stop comes from node 7, whose edge
* reaches stop_c about when DFF1's clock rises, so both calibration residues
* match a real coarse boundary. DFF1 is held reset or set through every
* calibration conversion and never samples that stop. Nodes 7 and 11 idle
* low, so neither acts before the ring has started.
xcoarse  run resid_end count_clk dff1_clk dff2_clk cal_tap gate_tap vdd vss  coarse_ring
xhand    stop_c dff1_clk dff2_clk gate_tap cnt0 arm_c cal_c set_c clear resid_end
+        vdd vss  handover

* ---------------------------------------------------------------------------
* Conversion flags for the sequencer's watchdog
* ---------------------------------------------------------------------------
* start_flag toggles on every rising busy, so the sequencer can tell two
* conversions apart even when busy stays low for less than one clk period
* between them. A saff with its outputs crossed back onto its inputs is the
* toggle: its NAND latch is static, so the flag holds through long idle
* stretches, and it has no reset because only its changes count.
xflag  flag_b  start_flag  busy  vss  vss  start_flag  flag_b  vdd vss  saff
* handed follows resid_end: high once the hand-over pair has passed the stop
xhnd1p handed_b resid_end vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhnd1n handed_b resid_end vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhnd2p handed   handed_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xhnd2n handed   handed_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* count bits are held in reset whenever the coarse ring is stopped
xcrsp  count_rst run      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xcrsn  count_rst run      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbit0    count_clk count_rst cnt0 vdd vss  tspc_div2
xcb0p  cnt0_b   cnt0     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xcb0n  cnt0_b   cnt0     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbit1    cnt0_b count_rst cnt1 vdd vss  tspc_div2

* wire estimates
cwclr    clear      vss  20f
cwinj    inj        vss  2f
cwrun    run        vss  3f
cwend    resid_end  vss  3f
.ends
