* ----------------------------------------------------------------------------
* ring_circuit.spice  Injector, ring, completion and clear for ring decks
* ----------------------------------------------------------------------------
* Top-level instances shared by the ring and full-ring benches, which feed
* lead, trail and abort and include the cells themselves.

xinj    lead trail clear inj vdd vss  injector
xring   inj clear
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7
+ tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15
+ tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23
+ tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31
+ innerb0 innerb1 innerb2 innerb3 innerb4 innerb5 innerb6 innerb7
+ innerb8 innerb9 innerb10 innerb11 innerb12 innerb13 innerb14 innerb15
+ innerb16 innerb17 innerb18 innerb19 innerb20 innerb21 innerb22 innerb23
+ innerb24 innerb25 innerb26 innerb27 innerb28 innerb29 innerb30 innerb31
+ lap_a lap_b vdd vss  ps_ring
xdetect tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7
+ tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15
+ tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23
+ tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31
+ innerb0 innerb1 innerb2 innerb3 innerb4 innerb5 innerb6 innerb7
+ innerb8 innerb9 innerb10 innerb11 innerb12 innerb13 innerb14 innerb15
+ innerb16 innerb17 innerb18 innerb19 innerb20 innerb21 innerb22 innerb23
+ innerb24 innerb25 innerb26 innerb27 innerb28 innerb29 innerb30 innerb31
+ clear
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7
+ sample8 sample9 sample10 sample11 sample12 sample13 sample14 sample15
+ sample16 sample17 sample18 sample19 sample20 sample21 sample22 sample23
+ sample24 sample25 sample26 sample27 sample28 sample29 sample30 sample31
+ done vdd vss  completion
xclear  done abort clear vdd vss  clear_timer

* loads of the core's outputs: one logic input each
xlan    lap_an   lap_a   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlap    lap_an   lap_a   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlbn    lap_bn   lap_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlbp    lap_bn   lap_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xdnn    done_n   done    vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdnp    done_n   done    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* A full ring: every tap high at once, which a working ring never shows
* (the widest pulse leaves a gap of several stages). The product of the 32
* taps over the supply, each held to 0..1 so that a wild trial point of
* the solver cannot overflow it, is near 1 then and near 0 otherwise. The
* source reads the taps and loads none.
bfull   full  0  v = max(0, min(1, v(xring.tap0)/v(vdd))) * max(0, min(1, v(xring.tap1)/v(vdd)))
+  * max(0, min(1, v(xring.tap2)/v(vdd))) * max(0, min(1, v(xring.tap3)/v(vdd)))
+  * max(0, min(1, v(xring.tap4)/v(vdd))) * max(0, min(1, v(xring.tap5)/v(vdd)))
+  * max(0, min(1, v(xring.tap6)/v(vdd))) * max(0, min(1, v(xring.tap7)/v(vdd)))
+  * max(0, min(1, v(xring.tap8)/v(vdd))) * max(0, min(1, v(xring.tap9)/v(vdd)))
+  * max(0, min(1, v(xring.tap10)/v(vdd))) * max(0, min(1, v(xring.tap11)/v(vdd)))
+  * max(0, min(1, v(xring.tap12)/v(vdd))) * max(0, min(1, v(xring.tap13)/v(vdd)))
+  * max(0, min(1, v(xring.tap14)/v(vdd))) * max(0, min(1, v(xring.tap15)/v(vdd)))
+  * max(0, min(1, v(xring.tap16)/v(vdd))) * max(0, min(1, v(xring.tap17)/v(vdd)))
+  * max(0, min(1, v(xring.tap18)/v(vdd))) * max(0, min(1, v(xring.tap19)/v(vdd)))
+  * max(0, min(1, v(xring.tap20)/v(vdd))) * max(0, min(1, v(xring.tap21)/v(vdd)))
+  * max(0, min(1, v(xring.tap22)/v(vdd))) * max(0, min(1, v(xring.tap23)/v(vdd)))
+  * max(0, min(1, v(xring.tap24)/v(vdd))) * max(0, min(1, v(xring.tap25)/v(vdd)))
+  * max(0, min(1, v(xring.tap26)/v(vdd))) * max(0, min(1, v(xring.tap27)/v(vdd)))
+  * max(0, min(1, v(xring.tap28)/v(vdd))) * max(0, min(1, v(xring.tap29)/v(vdd)))
+  * max(0, min(1, v(xring.tap30)/v(vdd))) * max(0, min(1, v(xring.tap31)/v(vdd)))
