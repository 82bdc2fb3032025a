* div8: TSPC divide by 8 with strobe
.subckt div8 in out strobe vdd vss
* stage 1: TSPC flop, D = qb1, clock in
* input latch, transparent while clock low
Xp1_1 xp1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pfets in series, sized to set x in half a REF period at ss_hot
Xp2_1 x1 in xp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pfet, same as its series partner
Xn1_1 x1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single nfet, minimum
* precharge stage, evaluates while clock high
Xp3_1 y1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within the low phase
Xn2_1 y1 x1 yn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack, 2 in series
Xn3_1 yn1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked foot
* output stage
Xp4_1 qb1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls qb up through one device
Xn4_1 qb1 in qn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked, 2 in series
Xn5_1 qn1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series partner
* buffered output, also the forward half of the qb keeper
Xn6_1 q1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives next stage clock, about 5 fF
Xp6_1 q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x for equal edges
* weak keepers: hold x, y, qb while the reference is stopped. x is driven whenever the clock
* is low, so its pull-down keeper is footed by the clock and never fights the series pull-up
Xkn1_1 xb1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkp1_1 xb1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkn2_1 x1 xb1 kx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkf_1 kx1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ foot: off while the clock is low, so x rises without a fight
Xkp2_1 x1 xb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkn3_1 yb1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkp3_1 yb1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkn4_1 y1 yb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkp4_1 y1 yb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkn5_1 qb1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback from q
Xkp5_1 qb1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback from q
Cw_x1 x1 vss 0.5f $ wire estimate
Cw_xp1 xp1 vss 0.5f $ wire estimate
Cw_y1 y1 vss 0.5f $ wire estimate
Cw_yn1 yn1 vss 0.5f $ wire estimate
Cw_qb1 qb1 vss 0.5f $ wire estimate
Cw_qn1 qn1 vss 0.5f $ wire estimate
Cw_xb1 xb1 vss 0.5f $ wire estimate
Cw_kx1 kx1 vss 0.5f $ wire estimate
Cw_yb1 yb1 vss 0.5f $ wire estimate
Cw_q1 q1 vss 2f $ wire estimate
* stage 2: TSPC flop, D = qb2, clock q1
* input latch, transparent while clock low
Xp1_2 xp2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pair, stage runs at half the rate
Xp2_2 x2 q1 xp2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pfet, same as its series partner
Xn1_2 x2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single nfet, minimum
* precharge stage, evaluates while clock high
Xp3_2 y2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge within the low phase
Xn2_2 y2 x2 yn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack, 2 in series
Xn3_2 yn2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked foot
* output stage
Xp4_2 qb2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pulls qb up through one device
Xn4_2 qb2 q1 qn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked, 2 in series
Xn5_2 qn2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series partner
* buffered output, also the forward half of the qb keeper
Xn6_2 q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ drives next stage clock and its keeper foot: CLK_CTL within 2 ps of the unfooted divider at tt and ss_hot
Xp6_2 q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 2x for equal edges
* weak keepers: hold x, y, qb while the reference is stopped; x's pull-down keeper footed by the clock
Xkn1_2 xb2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkp1_2 xb2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkn2_2 x2 xb2 kx2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkf_2 kx2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ foot: off while the clock is low, so x rises without a fight
Xkp2_2 x2 xb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkn3_2 yb2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkp3_2 yb2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkn4_2 y2 yb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkp4_2 y2 yb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkn5_2 qb2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback from q
Xkp5_2 qb2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback from q
Cw_x2 x2 vss 0.5f $ wire estimate
Cw_xp2 xp2 vss 0.5f $ wire estimate
Cw_y2 y2 vss 0.5f $ wire estimate
Cw_yn2 yn2 vss 0.5f $ wire estimate
Cw_qb2 qb2 vss 0.5f $ wire estimate
Cw_qn2 qn2 vss 0.5f $ wire estimate
Cw_xb2 xb2 vss 0.5f $ wire estimate
Cw_kx2 kx2 vss 0.5f $ wire estimate
Cw_yb2 yb2 vss 0.5f $ wire estimate
Cw_q2 q2 vss 2f $ wire estimate
* stage 3: TSPC flop, D = qb3, clock q2
* input latch, transparent while clock low
Xp1_3 xp3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pair, stage runs at half the rate
Xp2_3 x3 q2 xp3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pfet, same as its series partner
Xn1_3 x3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single nfet, minimum
* precharge stage, evaluates while clock high
Xp3_3 y3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge within the low phase
Xn2_3 y3 x3 yn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate stack, 2 in series
Xn3_3 yn3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked foot
* output stage
Xp4_3 qb3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pulls qb up through one device
Xn4_3 qb3 q2 qn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked, 2 in series
Xn5_3 qn3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series partner
* buffered output, also the forward half of the qb keeper
Xn6_3 q3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives out buffer and decode
Xp6_3 q3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
* weak keepers: hold x, y, qb while the reference is stopped; x's pull-down keeper footed by the clock
Xkn1_3 xb3 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkp1_3 xb3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkn2_3 x3 xb3 kx3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkf_3 kx3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ foot: off while the clock is low, so x rises without a fight
Xkp2_3 x3 xb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkn3_3 yb3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkp3_3 yb3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter, minimum
Xkn4_3 y3 yb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkp4_3 y3 yb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: long channel
Xkn5_3 qb3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback from q
Xkp5_3 qb3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback from q
Cw_x3 x3 vss 0.5f $ wire estimate
Cw_xp3 xp3 vss 0.5f $ wire estimate
Cw_y3 y3 vss 0.5f $ wire estimate
Cw_yn3 yn3 vss 0.5f $ wire estimate
Cw_qb3 qb3 vss 0.5f $ wire estimate
Cw_qn3 qn3 vss 0.5f $ wire estimate
Cw_xb3 xb3 vss 0.5f $ wire estimate
Cw_kx3 kx3 vss 0.5f $ wire estimate
Cw_yb3 yb3 vss 0.5f $ wire estimate
Cw_q3 q3 vss 1f $ wire estimate
* frame decode, active low: state 2 (q1=0 q2=1 q3=0), REF periods 5 to 6 after out rises
* qb1 arrives last (one TSPC delay after REF); it has the top nfet, nearest the output
Xdn1 q3b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdp1 q3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settled long before use
Xdn2 decode qb1 dn_a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
Xdn3 dn_a q2 dn_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xdn4 dn_b q3b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xdp2 decode qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; rise is not timing critical
Xdp3 decode q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdp4 decode q3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* retime on the REF falling edge: static master-slave flop
* decode settles within one stage delay of REF rising; sampling at the fall
* centres the strobe on REF rising edge 6 and hides the ripple
Xcn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local REF inverse, minimum
Xcp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
* master, transparent while REF high
Xmtn master in decode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmtp master inb decode vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmn1 masterb master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmp1 masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xmn2 masterf masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, minimum
Xmp2 masterf masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, minimum
Xmfn master inb masterf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate closes while REF low
Xmfp master in masterf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
* slave, transparent while REF low
Xstn slave inb masterb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xstp slave in masterb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xsn1 slaveb slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsp1 slaveb slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xsn2 slavef slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, minimum
Xsp2 slavef slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, minimum
Xsfn slave in slavef vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate closes while REF high
Xsfp slave inb slavef vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
Xsn3 strobe slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives window_pd strobe, about 10 fF
Xsp3 strobe slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x for equal edges
* out buffer: kit clock buffer input plus about 30 fF
Xon1 outb q3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ fan-out about 3
Xop1 outb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x for equal edges
Xon2 out outb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 33 fF in about 100 ps at ss_hot
Xop2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x for equal edges
Cw_q3b q3b vss 0.5f $ wire estimate
Cw_dn_a dn_a vss 0.5f $ wire estimate
Cw_dn_b dn_b vss 0.5f $ wire estimate
Cw_decode decode vss 0.5f $ wire estimate
Cw_inb inb vss 0.5f $ wire estimate
Cw_master master vss 0.5f $ wire estimate
Cw_masterb masterb vss 0.5f $ wire estimate
Cw_masterf masterf vss 0.5f $ wire estimate
Cw_slave slave vss 0.5f $ wire estimate
Cw_slaveb slaveb vss 0.5f $ wire estimate
Cw_slavef slavef vss 0.5f $ wire estimate
Cw_outb outb vss 0.5f $ wire estimate
Cw_in in vss 2f $ wire estimate
.ends
