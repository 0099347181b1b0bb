* ----------------------------------------------------------------------------
* coarse_ring.spice   Gated fifteen-stage coarse ring oscillator
* ----------------------------------------------------------------------------

.subckt coarse_ring run stop count dff1_clk dff2_clk cal_tap gate_tap vdd vss

* enable, en = run and not stop
* Wide series pfets let en rise about as fast as it falls.
xprunb  runb      run     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnrunb  runb      run     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpen1   en_m      runb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpen2   en        stop    en_m    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnen1   en        runb    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnen2   en        stop    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* stage 0, nand of en and node 14
* Series nfets at twice the inverter width keep this stage as fast as the others.
xp0a    n0        en      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xp0b    n0        n14     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn0a    n0        n14     x0      vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn0b    x0        en      vss     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58

* stages 1 to 14
* Wide 1.5/3 um inverters outweigh the fixed buffer load for the shortest period.
xp1     n1        n0      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn1     n1        n0      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp2     n2        n1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn2     n2        n1      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp3     n3        n2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn3     n3        n2      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp4     n4        n3      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn4     n4        n3      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp5     n5        n4      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn5     n5        n4      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp6     n6        n5      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn6     n6        n5      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp7     n7        n6      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn7     n7        n6      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp8     n8        n7      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn8     n8        n7      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp9     n9        n8      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn9     n9        n8      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp10    n10       n9      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn10    n10       n9      vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp11    n11       n10     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn11    n11       n10     vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp12    n12       n11     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn12    n12       n11     vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp13    n13       n12     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn13    n13       n12     vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xp14    n14       n13     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xn14    n14       n13     vss     vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58

* tap buffers
* Every node carries the same buffer, so every stage sees the same load. The
* minimum first inverter keeps that load small. Outputs that are not ports are
* left open.
xpb0    m0        n0      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb0    m0        n0      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc0    o0        m0      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc0    o0        m0      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb1    m1        n1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb1    m1        n1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc1    o1        m1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc1    o1        m1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb2    m2        n2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb2    m2        n2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc2    o2        m2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc2    o2        m2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb3    m3        n3      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb3    m3        n3      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc3    o3        m3      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc3    o3        m3      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb4    m4        n4      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb4    m4        n4      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc4    count     m4      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc4    count     m4      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb5    m5        n5      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb5    m5        n5      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc5    o5        m5      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc5    o5        m5      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb6    m6        n6      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb6    m6        n6      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc6    dff1_clk  m6      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc6    dff1_clk  m6      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb7    m7        n7      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb7    m7        n7      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc7    cal_tap   m7      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc7    cal_tap   m7      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb8    m8        n8      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb8    m8        n8      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc8    o8        m8      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc8    o8        m8      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb9    m9        n9      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb9    m9        n9      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc9    o9        m9      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc9    o9        m9      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb10   m10       n10     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb10   m10       n10     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc10   o10       m10     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc10   o10       m10     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb11   m11       n11     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb11   m11       n11     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc11   gate_tap  m11     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc11   gate_tap  m11     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb12   m12       n12     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb12   m12       n12     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc12   o12       m12     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc12   o12       m12     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb13   m13       n13     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb13   m13       n13     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc13   o13       m13     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc13   o13       m13     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpb14   m14       n14     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnb14   m14       n14     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpc14   dff2_clk  m14     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnc14   dff2_clk  m14     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* wire estimates
cwn0      n0      vss  0.5f
cwn1      n1      vss  0.5f
cwn2      n2      vss  0.5f
cwn3      n3      vss  0.5f
cwn4      n4      vss  0.5f
cwn5      n5      vss  0.5f
cwn6      n6      vss  0.5f
cwn7      n7      vss  0.5f
cwn8      n8      vss  0.5f
cwn9      n9      vss  0.5f
cwn10     n10     vss  0.5f
cwn11     n11     vss  0.5f
cwn12     n12     vss  0.5f
cwn13     n13     vss  0.5f
cwn14     n14     vss  0.5f
cwen     en      vss  1f
cwcount  count    vss  2f
cwdff1   dff1_clk vss  1.5f
cwdff2   dff2_clk vss  1.5f
cwcal    cal_tap  vss  1.5f
cwgate   gate_tap vss  1f
.ends
