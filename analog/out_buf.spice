* out_buf
.subckt out_buf in out vdd vss

* input stage
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 6 fF input, light load on the mux stage
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ p/n 2.3 evens rise and fall delay
Cw_mid mid vss 1f $ wire estimate

* root driver
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2.8 of stage 1; 27 fF root load (clkbuf_16 input and 20 fF wire)
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ p/n 2.75 evens the root's rise and fall slews

.ends
