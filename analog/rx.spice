* rx
* Four inverters, each with p/n widths that even its rise and fall delay, so the receiver passes
* CLK_IN's 50 % duty through within about 1 % at every corner and a stopped input gives a static
* output. An earlier first stage with its trip point 0.15 V under vdd/2 stretched the high phase by
* 7 % of T at tt and 11 % at ss_hot, and CLK_FB's low phase vanished at ss_hot (doc/failures.md).
.subckt rx in out vdd vss

* input stage
xn1 first in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trip point near vdd/2 with xp1; about 15 fF on the pin with xp1, small against the 150 fF pad
xp1 first in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p/n 2.7: duty error under 1 % of T at 800 MHz at every corner (rise and fall delay even)
Cw_first first vss 1f $ wire estimate

* light second stage
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ small load on the input stage
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ p/n 2.4 trims the duty to within 0.3 % at tt (1.4 gave -0.9 %)
Cw_second second vss 1f $ wire estimate

* output taper
xn3 third second vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 3
xp3 third second vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 3
Cw_third third vss 1f $ wire estimate
xn4 out third vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF load, about 40 ps edges at tt
xp4 out third vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 20 fF load, about 40 ps edges at tt

.ends
