* rx
.subckt rx in out vdd vss

* threshold stage
xn1 first in vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ trip point 0.15 V below vdd/2 cancels the slow edge's lag on rising edges; l=0.3 keeps that offset steady over corners
xp1 first in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pfet (its minimum l) drifts less with temperature than pfet_01v8
Cw_first first vss 1f $ wire estimate

* light second stage
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the threshold stage
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ balanced rise and fall
Cw_second second vss 1f $ wire estimate

* output taper
xn3 third second vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 3
xp3 third second vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 3
Cw_third third vss 1f $ wire estimate
xn4 out third vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF load, about 40 ps edges at tt
xp4 out third vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 20 fF load, about 40 ps edges at tt

.ends
