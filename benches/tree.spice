* bench clock tree
.subckt bench_tree root leaf jump vdd vss

* root and branches
xb1 root vss vss vdd vdd n1 sky130_fd_sc_hd__clkbuf_16 $ root buffer of an ADC clock tree
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF: a branch of wire and buffer inputs
xb2 n1 vss vss vdd vdd n2 sky130_fd_sc_hd__clkbuf_16 $ second level
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF
xb3 n2 vss vss vdd vdd n3 sky130_fd_sc_hd__clkbuf_16 $ third level
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF

* switched load for the tree-delay jump
xsw n3 jump nsw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ low on-resistance against the 32 fF it switches
xcj nsw vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF: a jump of about 20 ps at tt, two to three fine steps

* leaf
xb4 n3 vss vss vdd vdd leaf sky130_fd_sc_hd__clkbuf_4 $ leaf buffer returning CLK_FB
xc4 leaf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 18 fF of wire to the receiver
.ends
