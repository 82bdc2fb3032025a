* bench clock tree
.subckt bench_tree root leaf jump jumpb jumpx jumpxb jumpy jumpyb bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14 bank15 bank16 bank17 bank18 bank19 bank20 bank21 bank22 bank23 bank24 bank25 bank26 bank27 bank28 bank29 bank30 bank31 bank32 bank33 bank34 bank35 bank36 bank37 bank38 bank39 bank40 bank41 bank42 bank43 bank44 bank45 bank46 bank47 bank48 bank49 bank50 bank51 bank52 bank53 bank54 bank55 bank56 bank57 bank58 bank59 bank60 bank61 bank62 bank63 vdd vss

* root and branches
* No trunk of inverters: four clkinv_2 stages (about 400 ps at ss_hot) made the shorter solution at
* ss_hot the one without inversion once the bank grew; without them it is the inverted one.
xb1 root vss vss vdd vdd m0 sky130_fd_sc_hd__clkbuf_16 $ root buffer of an ADC clock tree
xc0 m0 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ about 10 fF of root wire
xd5 m0 vss vss vdd vdd n1 sky130_fd_sc_hd__clkbuf_16 $ trunk buffer, drives the first branch node
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF of wire: with the bank, 200 fF swallowed the 35 % high phase of CLK_OUT at ss_hot
xb2 n1 vss vss vdd vdd n2 sky130_fd_sc_hd__clkinv_16 $ second level, inverting: buffers alone shrank a 35 % high phase by 50 to 80 ps a stage at ss_hot
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF
xb3 n2 vss vss vdd vdd n3 sky130_fd_sc_hd__clkinv_16 $ third level, inverting: the two inversions cancel the shrink
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF
xb5 n3 vss vss vdd vdd n4 sky130_fd_sc_hd__clkinv_16 $ fourth level: more nodes to carry the bank (16 loads a node on four nodes lost the swing at ss_hot)
xc5 n4 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF
xb6 n4 vss vss vdd vdd n5 sky130_fd_sc_hd__clkinv_16 $ fifth level, inverting: the pair keeps the tree's polarity
xc6 n5 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF

* switched loads for the tree-delay jump: 75 fF on n5 (gate jump), 20 fF on n4 (jumpx), 20 fF on n2
* (jumpy); the loop bench switches on the fewest that give three fine steps at the corner, within
* what the tree has carried through a carry at ss_hot (benches/loop.py, JUMP_MAX_PS).
* With 145 fF on n5 alone (about 3.3 fine steps) CLK_FB's swing fell to 1.28 V at ss_hot after the
* jump and the tree stopped passing CLK_OUT after the next carry: with the drift bank on, the tree at
* ss_hot passes a 46 % high phase but not 43 %. The pass gate's resistance also isolates a large load
* (145 fF gave only 18 % more jump than 75 fF at ss_hot), so the rest of the jump hangs on n4 and n2,
* whose edges are of the other polarity, so that each node slows by less and the loads' shrinks of
* a phase cancel as the tree's inverting pairs do. n5 and n4 together (93 ps at ss_hot) still lost
* CLK_FB's swing at ss_hot after the carry down (loop bench of commit 2eb2616).
xsw n5 jump nsw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ low on-resistance against the 75 fF it switches
xswp n5 jumpb nsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ pass gate: an nfet alone left the jump at 20 ps at ss_hot, 1.5 fine steps
xcj nsw vss sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ about 75 fF: 39.7 / 60.8 / 29.5 ps at tt / ss_hot / ff_cold, 2.3 / 2.4 / 2.0 fine steps; 45 fF gave only 1.7 to 1.9
xsw4 n4 jumpx nsw4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/5 of n5's switch against about 1/4 of its load: a shorter RC, so the load is seen whole
xswp4 n4 jumpxb nsw4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate, as on n5
xcj4 nsw4 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ about 20 fF: with n5's load 56.3 / 80.7 / 39.6 ps in the tree alone, 3.23 fine steps at tt, 2.69 at ff_cold
xswx n2 jumpy nswx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as n4's switch
xswpx n2 jumpyb nswx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate, as on n4
xcjx nswx vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ about 20 fF, on n2 so that n4 carries no more: with the other two 50.1 ps at ff_cold, 3.36 fine steps

* bank of small switched loads, spread over the root and the five branch nodes so that no node
* slows enough to lose its swing at ss_hot (25 fF loads, 15 a node, did; so did 18 fF, 16 a node): the bench sets the tree
* delay with some of them and drifts it by switching others off one at a time, each under a fine
* step (a slow drift, as of temperature, in steps). The drift must span a coarse step of placement
* and about 14 fine steps between a carry down and a carry up, at every corner.
xsb0 m0 bank0 nb0 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um switch: about 200 ohm against 18 fF
xcb0 nb0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 18 fF: 13 fF (44 loads) left the drift at 5.6 of the 10.6 fine steps a carry up needed at tt; 25 fF cut the swing of the branch nodes at ss_hot
xsb1 n1 bank1 nb1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb1 nb1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb2 n2 bank2 nb2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb2 nb2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb3 n3 bank3 nb3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb3 nb3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb4 n4 bank4 nb4 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb4 nb4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb5 n5 bank5 nb5 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb5 nb5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb6 m0 bank6 nb6 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb6 nb6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb7 n1 bank7 nb7 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb7 nb7 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb8 n2 bank8 nb8 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb8 nb8 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb9 n3 bank9 nb9 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb9 nb9 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb10 n4 bank10 nb10 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb10 nb10 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb11 n5 bank11 nb11 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb11 nb11 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb12 m0 bank12 nb12 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb12 nb12 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb13 n1 bank13 nb13 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb13 nb13 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb14 n2 bank14 nb14 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb14 nb14 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb15 n3 bank15 nb15 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb15 nb15 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb16 n4 bank16 nb16 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb16 nb16 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb17 n5 bank17 nb17 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb17 nb17 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb18 m0 bank18 nb18 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb18 nb18 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb19 n1 bank19 nb19 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb19 nb19 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb20 n2 bank20 nb20 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb20 nb20 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb21 n3 bank21 nb21 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb21 nb21 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb22 n4 bank22 nb22 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb22 nb22 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb23 n5 bank23 nb23 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb23 nb23 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb24 m0 bank24 nb24 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb24 nb24 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb25 n1 bank25 nb25 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb25 nb25 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb26 n2 bank26 nb26 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb26 nb26 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb27 n3 bank27 nb27 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb27 nb27 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb28 n4 bank28 nb28 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb28 nb28 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb29 n5 bank29 nb29 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb29 nb29 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb30 m0 bank30 nb30 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb30 nb30 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb31 n1 bank31 nb31 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb31 nb31 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb32 n2 bank32 nb32 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb32 nb32 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb33 n3 bank33 nb33 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb33 nb33 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb34 n4 bank34 nb34 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb34 nb34 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb35 n5 bank35 nb35 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb35 nb35 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb36 m0 bank36 nb36 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb36 nb36 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb37 n1 bank37 nb37 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb37 nb37 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb38 n2 bank38 nb38 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb38 nb38 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb39 n3 bank39 nb39 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb39 nb39 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb40 n4 bank40 nb40 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb40 nb40 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb41 n5 bank41 nb41 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb41 nb41 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb42 m0 bank42 nb42 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb42 nb42 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb43 n1 bank43 nb43 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb43 nb43 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb44 n2 bank44 nb44 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb44 nb44 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb45 n3 bank45 nb45 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb45 nb45 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb46 n4 bank46 nb46 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb46 nb46 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb47 n5 bank47 nb47 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb47 nb47 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb48 m0 bank48 nb48 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb48 nb48 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb49 n1 bank49 nb49 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb49 nb49 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb50 n2 bank50 nb50 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb50 nb50 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb51 n3 bank51 nb51 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb51 nb51 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb52 n4 bank52 nb52 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb52 nb52 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb53 n5 bank53 nb53 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb53 nb53 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb54 m0 bank54 nb54 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb54 nb54 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb55 n1 bank55 nb55 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb55 nb55 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb56 n2 bank56 nb56 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb56 nb56 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb57 n3 bank57 nb57 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb57 nb57 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb58 n4 bank58 nb58 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb58 nb58 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb59 n5 bank59 nb59 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb59 nb59 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb60 m0 bank60 nb60 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb60 nb60 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb61 n1 bank61 nb61 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb61 nb61 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb62 n2 bank62 nb62 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb62 nb62 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsb63 n3 bank63 nb63 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcb63 nb63 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* leaf
xb4 n5 vss vss vdd vdd leaf sky130_fd_sc_hd__clkbuf_4 $ leaf buffer returning CLK_FB
xc4 leaf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 18 fF of wire to the receiver
.ends
