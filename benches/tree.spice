* bench clock tree
.subckt bench_tree root leaf jump vdd vss
* root and branches
xb1 root vss vss vdd vdd n1 sky130_fd_sc_hd__clkbuf_16
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2 n1 vss vss vdd vdd n2 sky130_fd_sc_hd__clkbuf_16
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb3 n2 vss vss vdd vdd n3 sky130_fd_sc_hd__clkbuf_16
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* switched load for the tree-delay jump
xsw n3 jump nsw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcj nsw vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* leaf
xb4 n3 vss vss vdd vdd leaf sky130_fd_sc_hd__clkbuf_4
xc4 leaf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
