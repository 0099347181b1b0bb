* ----------------------------------------------------------------------------
* completion.spice    Completion flip-flops and OR tree
* ----------------------------------------------------------------------------

.subckt completion tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11
+ tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22
+ tapb23 tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31 innerb0
+ innerb1 innerb2 innerb3 innerb4 innerb5 innerb6 innerb7 innerb8 innerb9
+ innerb10 innerb11 innerb12 innerb13 innerb14 innerb15 innerb16 innerb17
+ innerb18 innerb19 innerb20 innerb21 innerb22 innerb23 innerb24 innerb25
+ innerb26 innerb27 innerb28 innerb29 innerb30 innerb31 clear sample0 sample1
+ sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 sample10
+ sample11 sample12 sample13 sample14 sample15 sample16 sample17 sample18
+ sample19 sample20 sample21 sample22 sample23 sample24 sample25 sample26
+ sample27 sample28 sample29 sample30 sample31 done vdd vss

* detector flip-flops
* Flip-flop j is clocked by the trailing edge at tap j and compares tap j+16
* with inner j+17, all through the ring's node inverters, so data and clock
* see equal paths. The inverters flip the polarity: d is innerb, db is tapb.
xff0      innerb17  tapb16   tapb0    clear vss q0   qb0   vdd vss saff
xff1      innerb18  tapb17   tapb1    clear vss q1   qb1   vdd vss saff
xff2      innerb19  tapb18   tapb2    clear vss q2   qb2   vdd vss saff
xff3      innerb20  tapb19   tapb3    clear vss q3   qb3   vdd vss saff
xff4      innerb21  tapb20   tapb4    clear vss q4   qb4   vdd vss saff
xff5      innerb22  tapb21   tapb5    clear vss q5   qb5   vdd vss saff
xff6      innerb23  tapb22   tapb6    clear vss q6   qb6   vdd vss saff
xff7      innerb24  tapb23   tapb7    clear vss q7   qb7   vdd vss saff
xff8      innerb25  tapb24   tapb8    clear vss q8   qb8   vdd vss saff
xff9      innerb26  tapb25   tapb9    clear vss q9   qb9   vdd vss saff
xff10     innerb27  tapb26   tapb10   clear vss q10  qb10  vdd vss saff
xff11     innerb28  tapb27   tapb11   clear vss q11  qb11  vdd vss saff
xff12     innerb29  tapb28   tapb12   clear vss q12  qb12  vdd vss saff
xff13     innerb30  tapb29   tapb13   clear vss q13  qb13  vdd vss saff
xff14     innerb31  tapb30   tapb14   clear vss q14  qb14  vdd vss saff
xff15     innerb0   tapb31   tapb15   clear vss q15  qb15  vdd vss saff
xff16     innerb1   tapb0    tapb16   clear vss q16  qb16  vdd vss saff
xff17     innerb2   tapb1    tapb17   clear vss q17  qb17  vdd vss saff
xff18     innerb3   tapb2    tapb18   clear vss q18  qb18  vdd vss saff
xff19     innerb4   tapb3    tapb19   clear vss q19  qb19  vdd vss saff
xff20     innerb5   tapb4    tapb20   clear vss q20  qb20  vdd vss saff
xff21     innerb6   tapb5    tapb21   clear vss q21  qb21  vdd vss saff
xff22     innerb7   tapb6    tapb22   clear vss q22  qb22  vdd vss saff
xff23     innerb8   tapb7    tapb23   clear vss q23  qb23  vdd vss saff
xff24     innerb9   tapb8    tapb24   clear vss q24  qb24  vdd vss saff
xff25     innerb10  tapb9    tapb25   clear vss q25  qb25  vdd vss saff
xff26     innerb11  tapb10   tapb26   clear vss q26  qb26  vdd vss saff
xff27     innerb12  tapb11   tapb27   clear vss q27  qb27  vdd vss saff
xff28     innerb13  tapb12   tapb28   clear vss q28  qb28  vdd vss saff
xff29     innerb14  tapb13   tapb29   clear vss q29  qb29  vdd vss saff
xff30     innerb15  tapb14   tapb30   clear vss q30  qb30  vdd vss saff
xff31     innerb16  tapb15   tapb31   clear vss q31  qb31  vdd vss saff

* sample buffers, q carries a dummy equal to the buffer on qb
* A minimum first stage keeps the latch load small, the second drives a NOR4
* input and a logic input.
xps0    sm0       qb0       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns0    sm0       qb0       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps0o   sample0   sm0       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns0o   sample0   sm0       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy0    qy0       q0        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny0    qy0       q0        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps1    sm1       qb1       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns1    sm1       qb1       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps1o   sample1   sm1       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns1o   sample1   sm1       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy1    qy1       q1        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny1    qy1       q1        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps2    sm2       qb2       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns2    sm2       qb2       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps2o   sample2   sm2       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns2o   sample2   sm2       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy2    qy2       q2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny2    qy2       q2        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps3    sm3       qb3       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns3    sm3       qb3       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps3o   sample3   sm3       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns3o   sample3   sm3       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy3    qy3       q3        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny3    qy3       q3        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps4    sm4       qb4       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns4    sm4       qb4       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps4o   sample4   sm4       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns4o   sample4   sm4       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy4    qy4       q4        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny4    qy4       q4        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps5    sm5       qb5       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns5    sm5       qb5       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps5o   sample5   sm5       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns5o   sample5   sm5       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy5    qy5       q5        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny5    qy5       q5        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps6    sm6       qb6       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns6    sm6       qb6       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps6o   sample6   sm6       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns6o   sample6   sm6       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy6    qy6       q6        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny6    qy6       q6        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps7    sm7       qb7       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns7    sm7       qb7       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps7o   sample7   sm7       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns7o   sample7   sm7       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy7    qy7       q7        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny7    qy7       q7        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps8    sm8       qb8       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns8    sm8       qb8       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps8o   sample8   sm8       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns8o   sample8   sm8       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy8    qy8       q8        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny8    qy8       q8        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps9    sm9       qb9       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns9    sm9       qb9       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps9o   sample9   sm9       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns9o   sample9   sm9       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy9    qy9       q9        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny9    qy9       q9        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps10   sm10      qb10      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns10   sm10      qb10      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps10o  sample10  sm10      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns10o  sample10  sm10      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy10   qy10      q10       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny10   qy10      q10       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps11   sm11      qb11      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns11   sm11      qb11      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps11o  sample11  sm11      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns11o  sample11  sm11      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy11   qy11      q11       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny11   qy11      q11       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps12   sm12      qb12      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns12   sm12      qb12      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps12o  sample12  sm12      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns12o  sample12  sm12      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy12   qy12      q12       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny12   qy12      q12       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps13   sm13      qb13      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns13   sm13      qb13      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps13o  sample13  sm13      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns13o  sample13  sm13      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy13   qy13      q13       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny13   qy13      q13       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps14   sm14      qb14      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns14   sm14      qb14      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps14o  sample14  sm14      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns14o  sample14  sm14      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy14   qy14      q14       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny14   qy14      q14       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps15   sm15      qb15      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns15   sm15      qb15      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps15o  sample15  sm15      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns15o  sample15  sm15      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy15   qy15      q15       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny15   qy15      q15       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps16   sm16      qb16      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns16   sm16      qb16      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps16o  sample16  sm16      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns16o  sample16  sm16      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy16   qy16      q16       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny16   qy16      q16       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps17   sm17      qb17      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns17   sm17      qb17      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps17o  sample17  sm17      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns17o  sample17  sm17      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy17   qy17      q17       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny17   qy17      q17       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps18   sm18      qb18      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns18   sm18      qb18      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps18o  sample18  sm18      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns18o  sample18  sm18      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy18   qy18      q18       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny18   qy18      q18       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps19   sm19      qb19      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns19   sm19      qb19      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps19o  sample19  sm19      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns19o  sample19  sm19      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy19   qy19      q19       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny19   qy19      q19       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps20   sm20      qb20      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns20   sm20      qb20      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps20o  sample20  sm20      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns20o  sample20  sm20      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy20   qy20      q20       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny20   qy20      q20       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps21   sm21      qb21      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns21   sm21      qb21      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps21o  sample21  sm21      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns21o  sample21  sm21      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy21   qy21      q21       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny21   qy21      q21       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps22   sm22      qb22      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns22   sm22      qb22      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps22o  sample22  sm22      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns22o  sample22  sm22      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy22   qy22      q22       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny22   qy22      q22       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps23   sm23      qb23      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns23   sm23      qb23      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps23o  sample23  sm23      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns23o  sample23  sm23      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy23   qy23      q23       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny23   qy23      q23       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps24   sm24      qb24      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns24   sm24      qb24      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps24o  sample24  sm24      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns24o  sample24  sm24      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy24   qy24      q24       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny24   qy24      q24       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps25   sm25      qb25      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns25   sm25      qb25      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps25o  sample25  sm25      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns25o  sample25  sm25      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy25   qy25      q25       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny25   qy25      q25       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps26   sm26      qb26      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns26   sm26      qb26      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps26o  sample26  sm26      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns26o  sample26  sm26      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy26   qy26      q26       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny26   qy26      q26       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps27   sm27      qb27      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns27   sm27      qb27      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps27o  sample27  sm27      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns27o  sample27  sm27      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy27   qy27      q27       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny27   qy27      q27       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps28   sm28      qb28      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns28   sm28      qb28      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps28o  sample28  sm28      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns28o  sample28  sm28      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy28   qy28      q28       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny28   qy28      q28       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps29   sm29      qb29      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns29   sm29      qb29      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps29o  sample29  sm29      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns29o  sample29  sm29      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy29   qy29      q29       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny29   qy29      q29       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps30   sm30      qb30      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns30   sm30      qb30      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps30o  sample30  sm30      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns30o  sample30  sm30      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy30   qy30      q30       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny30   qy30      q30       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps31   sm31      qb31      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xns31   sm31      qb31      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xps31o  sample31  sm31      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.28  l=0.15  ad=0.371  as=0.371  pd=3.14  ps=3.14
xns31o  sample31  sm31      vss       vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.186  as=0.186  pd=1.86  ps=1.86
xpy31   qy31      q31       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xny31   qy31      q31       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* or tree, first level nor4
* 0.84 um nfets for a fast detecting edge. The series pfets only set the fall
* of done, which the clear pulse allows for.
xpa0    pa0       sample0   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpb0    pb0       sample1   pa0       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpc0    pc0       sample2   pb0       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpd0    or1_0     sample3   pc0       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xna0    or1_0     sample0   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnb0    or1_0     sample1   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnc0    or1_0     sample2   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd0    or1_0     sample3   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpa1    pa1       sample4   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpb1    pb1       sample5   pa1       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpc1    pc1       sample6   pb1       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpd1    or1_1     sample7   pc1       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xna1    or1_1     sample4   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnb1    or1_1     sample5   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnc1    or1_1     sample6   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd1    or1_1     sample7   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpa2    pa2       sample8   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpb2    pb2       sample9   pa2       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpc2    pc2       sample10  pb2       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpd2    or1_2     sample11  pc2       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xna2    or1_2     sample8   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnb2    or1_2     sample9   vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnc2    or1_2     sample10  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd2    or1_2     sample11  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpa3    pa3       sample12  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpb3    pb3       sample13  pa3       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpc3    pc3       sample14  pb3       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpd3    or1_3     sample15  pc3       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xna3    or1_3     sample12  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnb3    or1_3     sample13  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnc3    or1_3     sample14  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd3    or1_3     sample15  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpa4    pa4       sample16  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpb4    pb4       sample17  pa4       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpc4    pc4       sample18  pb4       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpd4    or1_4     sample19  pc4       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xna4    or1_4     sample16  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnb4    or1_4     sample17  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnc4    or1_4     sample18  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd4    or1_4     sample19  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpa5    pa5       sample20  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpb5    pb5       sample21  pa5       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpc5    pc5       sample22  pb5       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpd5    or1_5     sample23  pc5       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xna5    or1_5     sample20  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnb5    or1_5     sample21  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnc5    or1_5     sample22  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd5    or1_5     sample23  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpa6    pa6       sample24  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpb6    pb6       sample25  pa6       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpc6    pc6       sample26  pb6       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpd6    or1_6     sample27  pc6       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xna6    or1_6     sample24  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnb6    or1_6     sample25  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnc6    or1_6     sample26  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd6    or1_6     sample27  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpa7    pa7       sample28  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpb7    pb7       sample29  pa7       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpc7    pc7       sample30  pb7       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpd7    or1_7     sample31  pc7       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xna7    or1_7     sample28  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnb7    or1_7     sample29  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnc7    or1_7     sample30  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnd7    or1_7     sample31  vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* or tree, second level nand4
* 1 um devices, one pfet switches on the detecting edge
xqa0    or2_0     or1_0     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqb0    or2_0     or1_1     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqc0    or2_0     or1_2     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqd0    or2_0     or1_3     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xma0    or2_0     or1_0     ma0       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmb0    ma0       or1_1     mb0       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmc0    mb0       or1_2     mc0       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmd0    mc0       or1_3     vss       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqa1    or2_1     or1_4     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqb1    or2_1     or1_5     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqc1    or2_1     or1_6     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqd1    or2_1     or1_7     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xma1    or2_1     or1_4     ma1       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmb1    ma1       or1_5     mb1       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmc1    mb1       or1_6     mc1       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmd1    mc1       or1_7     vss       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* or tree, nor2 and output inverter
xpor3a  por3      or2_0     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpor3b  or3       or2_1     por3      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnor3a  or3       or2_0     vss       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnor3b  or3       or2_1     vss       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xpdone  done      or3       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xndone  done      or3       vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* wire estimates
cwsm0     sample0    vss  1f
cwsm1     sample1    vss  1f
cwsm2     sample2    vss  1f
cwsm3     sample3    vss  1f
cwsm4     sample4    vss  1f
cwsm5     sample5    vss  1f
cwsm6     sample6    vss  1f
cwsm7     sample7    vss  1f
cwsm8     sample8    vss  1f
cwsm9     sample9    vss  1f
cwsm10    sample10   vss  1f
cwsm11    sample11   vss  1f
cwsm12    sample12   vss  1f
cwsm13    sample13   vss  1f
cwsm14    sample14   vss  1f
cwsm15    sample15   vss  1f
cwsm16    sample16   vss  1f
cwsm17    sample17   vss  1f
cwsm18    sample18   vss  1f
cwsm19    sample19   vss  1f
cwsm20    sample20   vss  1f
cwsm21    sample21   vss  1f
cwsm22    sample22   vss  1f
cwsm23    sample23   vss  1f
cwsm24    sample24   vss  1f
cwsm25    sample25   vss  1f
cwsm26    sample26   vss  1f
cwsm27    sample27   vss  1f
cwsm28    sample28   vss  1f
cwsm29    sample29   vss  1f
cwsm30    sample30   vss  1f
cwsm31    sample31   vss  1f
cwo1_0    or1_0     vss  1f
cwo1_1    or1_1     vss  1f
cwo1_2    or1_2     vss  1f
cwo1_3    or1_3     vss  1f
cwo1_4    or1_4     vss  1f
cwo1_5    or1_5     vss  1f
cwo1_6    or1_6     vss  1f
cwo1_7    or1_7     vss  1f
cwo2_0   or2_0     vss  1.5f
cwo2_1   or2_1     vss  1.5f
cwor3    or3       vss  0.5f
cwdone   done      vss  1f
.ends
