* bench clock tree
*
* CLK_OUT (root) to CLK_FB (leaf) as a converter's clock tree: inverting clkinv stages, each
* driving at most four times its own input capacitance with every switched load on
* (sizing/tree_fanout.py: 3.81 at most), and the leaf buffer of the earlier tree unchanged.
*
*   root -> clkinv_2 -> n1 -> clkbuf_4 (branch buffer) -> b1 -> ten clkinv_8 stages n2..n11
*        -> clkinv_2 -> n12 -> clkbuf_4 (leaf) -> leaf
*
* Twelve inversions and two buffers: non-inverting, as the tree this one replaces. Its delay,
* bank all on and no jump, is 938 / 1361 / 705 ps at tt / ss_hot / ff_cold against that tree's
* 949 / 1357 / 712 ps (tree bench, 50 % high phase), which the loop's choice of INV rests on.
*
* The drift bank is 64 switched loads on n2..n11, four to nine a node, every load switched by
* an nfet alone. An nfet passes a load only up to vdd - Vt, so each load slows its node's
* rising edge more than its falling one; the loads sit on nodes of both polarities in equal
* numbers, so those shifts cancel at CLK_FB. Pass gates gave a bank whose delay grows 1.66
* times from tt to ss_hot (nfets: 1.50), which left the whole tree 134 ps slower there.
* The jump is three gates, each switching a pair of loads on two adjacent nodes (one of each
* polarity) for the same reason.
*
* Tree bench (benches/tree.py, schematic, 10 ps step): the bank spans 227 / 341 / 162 ps, the
* jump with its three gates on is 70 / 103 / 50 ps (4.0 / 4.0 / 3.4 fine steps of 17.5 / 25.8 /
* 14.6 ps), CLK_FB swings full rail and keeps CLK_OUT's 40 to 60 % high phase within 1.31 % of T,
* and no node's 20-80 % edge takes over 8.7 % of T.
.subckt bench_tree root leaf jump jumpb jumpx jumpxb jumpy jumpyb bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14 bank15 bank16 bank17 bank18 bank19 bank20 bank21 bank22 bank23 bank24 bank25 bank26 bank27 bank28 bank29 bank30 bank31 bank32 bank33 bank34 bank35 bank36 bank37 bank38 bank39 bank40 bank41 bank42 bank43 bank44 bank45 bank46 bank47 bank48 bank49 bank50 bank51 bank52 bank53 bank54 bank55 bank56 bank57 bank58 bank59 bank60 bank61 bank62 bank63 vdd vss

* first branch point: root inverter and the branch buffers
xr root vss vss vdd vdd n1 sky130_fd_sc_hd__clkinv_2 $ root load 5 fF, near the 7 fF of the earlier tree's clkbuf_16 input: out_buf's edge and delay hardly move
xcw1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ about 5 fF of wire: n1 at fanout 2.96 (15.3 fF)
xbr n1 vss vss vdd vdd b1 sky130_fd_sc_hd__clkbuf_4 $ this branch's buffer: the leaf's cell at the leaf's load (b1 carries 20 fF, the leaf 20 fF) and at an inverted point, so that its slower falling edge (about 17 ps at every corner) cancels the leaf's
xbs1 n1 vss vss vdd vdd s1 sky130_fd_sc_hd__clkbuf_4 $ the other branches' buffers, four: their inputs load n1 as a branch point does
xbs2 n1 vss vss vdd vdd s2 sky130_fd_sc_hd__clkbuf_4
xbs3 n1 vss vss vdd vdd s3 sky130_fd_sc_hd__clkbuf_4
xbs4 n1 vss vss vdd vdd s4 sky130_fd_sc_hd__clkbuf_4
xcs1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 18 fF: each other branch's first wire, as b1's
xcs2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcs3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcs4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* the branch: ten clkinv_8 stages carrying the bank and the jump
x2 b1 vss vss vdd vdd n2 sky130_fd_sc_hd__clkinv_8 $ clkinv_8 on the bank nodes: 20 fF of input each, so that nine 5 fF loads, the next input and the junctions stay under fanout 4 (77 fF on n2, n5, n8, n9)
x3 n2 vss vss vdd vdd n3 sky130_fd_sc_hd__clkinv_8
x4 n3 vss vss vdd vdd n4 sky130_fd_sc_hd__clkinv_8
x5 n4 vss vss vdd vdd n5 sky130_fd_sc_hd__clkinv_8
x6 n5 vss vss vdd vdd n6 sky130_fd_sc_hd__clkinv_8
x7 n6 vss vss vdd vdd n7 sky130_fd_sc_hd__clkinv_8
x8 n7 vss vss vdd vdd n8 sky130_fd_sc_hd__clkinv_8
x9 n8 vss vss vdd vdd n9 sky130_fd_sc_hd__clkinv_8
x10 n9 vss vss vdd vdd n10 sky130_fd_sc_hd__clkinv_8
x11 n10 vss vss vdd vdd n11 sky130_fd_sc_hd__clkinv_8
x12 n11 vss vss vdd vdd n12 sky130_fd_sc_hd__clkinv_2 $ drives the leaf group: six clkbuf_4 inputs (13 fF), fanout 2.4
xis1 n11 vss vss vdd vdd t1 sky130_fd_sc_hd__clkinv_2 $ the other leaf groups' inverters, two: with x12, the jump and four bank loads, n11 at fanout 3.56
xis2 n11 vss vss vdd vdd t2 sky130_fd_sc_hd__clkinv_2
xct1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about 5 fF: their wires
xct2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* jump: each gate switches one load on each of two adjacent nodes (opposite polarities), nfet
* alone as in the bank. Loads from n10/n11 (jump) down to n3/n4 (jumpy) shrink so that the
* loop can take fewer gates where that gives three fine steps. jumpb, jumpxb and jumpyb stay in the
* port list for the benches that drive them and are not used here.
xsj1 n10 jump nj1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um against 28 fF: the jump gates' switches scale with their loads, as the bank's (1 um against 5 fF)
xcj1 nj1 vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ about 28 fF: with four bank loads n10 reaches 77 fF, fanout 3.79
xsj2 n11 jump nj2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as on n10
xcj2 nj2 vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ as on n10: n11 at fanout 3.56
xsjx1 n6 jumpx njx1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ width scaled with the load
xcjx1 njx1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF: n6 at fanout 3.65 with five bank loads
xsjx2 n7 jumpx njx2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcjx2 njx2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsjy1 n3 jumpy njy1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcjy1 njy1 vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55 $ about 15 fF: n3 at fanout 3.37
xsjy2 n4 jumpy njy2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcjy2 njy2 vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55

* drift bank: 64 loads of about 5 fF, spread round the ten nodes (nine on n2, n5, n8 and n9, which
* carry no jump load; five on n3, n4, n6 and n7; four on n10 and n11), each under a fine step
* (3.6 ps on average at tt). bank0 shows the sizes of all.
xsb0 n2 bank0 nb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 0.6 um gave 22 % less span; 2 um gave 42 % more but raised the change of CLK_FB's high phase at ss_hot from 1.5 to 2.5 % of T (60 % in, jump on)
xcb0 nb0 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ about 5 fF: 64 of them span 227 ps at tt (about 1.7 coarse steps) within the fanout budget
xsb1 n3 bank1 nb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1 nb1 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb2 n4 bank2 nb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2 nb2 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb3 n5 bank3 nb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb3 nb3 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb4 n6 bank4 nb4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb4 nb4 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb5 n7 bank5 nb5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb5 nb5 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb6 n8 bank6 nb6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb6 nb6 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb7 n9 bank7 nb7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb7 nb7 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb8 n10 bank8 nb8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb8 nb8 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb9 n11 bank9 nb9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb9 nb9 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb10 n2 bank10 nb10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb10 nb10 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb11 n3 bank11 nb11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb11 nb11 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb12 n4 bank12 nb12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb12 nb12 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb13 n5 bank13 nb13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb13 nb13 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb14 n6 bank14 nb14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb14 nb14 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb15 n7 bank15 nb15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb15 nb15 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb16 n8 bank16 nb16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb16 nb16 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb17 n9 bank17 nb17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb17 nb17 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb18 n10 bank18 nb18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb18 nb18 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb19 n11 bank19 nb19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb19 nb19 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb20 n2 bank20 nb20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb20 nb20 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb21 n3 bank21 nb21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb21 nb21 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb22 n4 bank22 nb22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb22 nb22 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb23 n5 bank23 nb23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb23 nb23 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb24 n6 bank24 nb24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb24 nb24 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb25 n7 bank25 nb25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb25 nb25 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb26 n8 bank26 nb26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb26 nb26 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb27 n9 bank27 nb27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb27 nb27 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb28 n10 bank28 nb28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb28 nb28 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb29 n11 bank29 nb29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb29 nb29 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb30 n2 bank30 nb30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb30 nb30 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb31 n3 bank31 nb31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb31 nb31 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb32 n4 bank32 nb32 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb32 nb32 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb33 n5 bank33 nb33 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb33 nb33 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb34 n6 bank34 nb34 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb34 nb34 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb35 n7 bank35 nb35 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb35 nb35 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb36 n8 bank36 nb36 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb36 nb36 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb37 n9 bank37 nb37 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb37 nb37 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb38 n10 bank38 nb38 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb38 nb38 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb39 n11 bank39 nb39 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb39 nb39 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb40 n2 bank40 nb40 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb40 nb40 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb41 n3 bank41 nb41 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb41 nb41 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb42 n4 bank42 nb42 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb42 nb42 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb43 n5 bank43 nb43 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb43 nb43 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb44 n6 bank44 nb44 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb44 nb44 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb45 n7 bank45 nb45 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb45 nb45 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb46 n8 bank46 nb46 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb46 nb46 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb47 n9 bank47 nb47 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb47 nb47 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb48 n2 bank48 nb48 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb48 nb48 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb49 n5 bank49 nb49 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb49 nb49 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb50 n8 bank50 nb50 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb50 nb50 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb51 n9 bank51 nb51 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb51 nb51 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb52 n2 bank52 nb52 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb52 nb52 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb53 n5 bank53 nb53 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb53 nb53 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb54 n8 bank54 nb54 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb54 nb54 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb55 n9 bank55 nb55 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb55 nb55 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb56 n2 bank56 nb56 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb56 nb56 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb57 n5 bank57 nb57 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb57 nb57 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb58 n8 bank58 nb58 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb58 nb58 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb59 n9 bank59 nb59 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb59 nb59 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb60 n2 bank60 nb60 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb60 nb60 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb61 n5 bank61 nb61 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb61 nb61 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb62 n8 bank62 nb62 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb62 nb62 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xsb63 n9 bank63 nb63 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb63 nb63 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* leaf, as in the tree this one replaces
xleaf n12 vss vss vdd vdd leaf sky130_fd_sc_hd__clkbuf_4 $ leaf buffer returning CLK_FB, unchanged: rx's trim and the pair's skew rest on its edge
xcleaf leaf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 18 fF of wire to the receiver
xls1 n12 vss vss vdd vdd u1 sky130_fd_sc_hd__clkbuf_4 $ the group's other leaf buffers, five
xls2 n12 vss vss vdd vdd u2 sky130_fd_sc_hd__clkbuf_4
xls3 n12 vss vss vdd vdd u3 sky130_fd_sc_hd__clkbuf_4
xls4 n12 vss vss vdd vdd u4 sky130_fd_sc_hd__clkbuf_4
xls5 n12 vss vss vdd vdd u5 sky130_fd_sc_hd__clkbuf_4
xcu1 u1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 18 fF each, as the leaf's wire
xcu2 u2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu3 u3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu4 u4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcu5 u5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
