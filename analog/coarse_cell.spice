* coarse delay cell
* forward fout = nand(fin, s), turn tout = nand(fin, sb), return rout = nand(tin, rin);
* the line joins tout to tin (cell 0: through two matching gates); dummy nand on rin.
* s = pout = (ct . pin + tdc) . not turn, retimed by a flop on the falling edge of fin, so s
* changes only at the start of the cell's rest. pin is the previous cell's s: while it is low
* the slave stays open, so a cell past the turning cell turns at once and holds no stale ct.
.subckt coarse_cell fin fout rin rout tout tin ct tdc turn pin pout vdd vss

* clock phases for retiming
xck_n finb fin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: a light load on the delay path
xck_p finb fin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xck2_n fin2 finb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second phase keeps the latch off fin
xck2_p fin2 finb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of fin opens the slave early

* master latch, open while fin high
xma_n ct fin2 xm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; ct comes from a buffer
xma_p ct finb xm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmq_n qm xm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmq_p qm xm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmk_na xm finb mk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while the latch is shut
xmk_nb mk_n qm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmk_pa xm fin2 mk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while the latch is shut
xmk_pb mk_p qm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* select ahead of the slave: d = (ct . pin + tdc) . not turn
xn1_na n1 xm n1_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn1_nb n1_k pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn1_nc n1 tdc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn1_pa n1_m xm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn1_pb n1_m pin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn1_pc n1 tdc n1_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
xd_na d n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ writes the slave fast
xd_nb d turn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd_pa d_m n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked, writes the slave fast
xd_pb d turn d_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as d_pa

* slave clock: open while fin low or pin low
xpb_n pinb pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xpb_p pinb pin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xenb_na enb finb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate from finb: opens the slave early
xenb_nb enb pinb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xenb_pa enb_m pinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
xenb_pb enb finb enb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
xen_n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xen_p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* slave latch drives the selects: sb, then s = pout
xsa_n d en xs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ writes the slave within the rest
xsa_p d enb xs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as sa_n
xsb_n sb xs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the turn nand's select
xsb_p sb xs vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as sb_n
xsk_na xs enb sk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while the latch is shut
xsk_nb sk_n sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsk_pa xs en sk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while the latch is shut
xsk_pb sk_p sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs_n pout sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the forward nand's select and the next cell
xs_p pout sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as s_n

* forward nand
xfw_na fout fin fw_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the half step with the taps' load
xfw_nb fw_m pout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as fw_na
xfw_pa fout fin vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ rise equal to the stacked fall
xfw_pb fout pout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select side: only holds fout while the cell turns

* turn nand
xtu_na tout fin tu_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the forward nand
xtu_nb tu_m sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as tu_na
xtu_pa tout fin vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as fw_pa
xtu_pb tout sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select side: only holds tout while the cell passes

* return nand
xre_na rout rin re_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the forward nand
xre_nb re_m tin vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as re_na
xre_pa rout rin vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as fw_pa
xre_pb rout tin vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5 $ wider than re_pa: the turn nand's light load rises fast, so the step is equal for both edges

* dummy nand: rin sees the load of fin; its output never toggles
xdu_na du rin du_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ turn nand's nfet plus the clock inverter on fin
xdu_nb du_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off, minimum
xdu_pa du rin vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ turn nand's pfet plus the clock inverter on fin
xdu_pb du vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held on, minimum

* wire estimates
Cw_finb finb vss 0.5f $ wire estimate
Cw_fin2 fin2 vss 0.5f $ wire estimate
Cw_pinb pinb vss 0.5f $ wire estimate
Cw_en en vss 0.5f $ wire estimate
Cw_enb enb vss 0.5f $ wire estimate
Cw_xm xm vss 0.5f $ wire estimate
Cw_qm qm vss 0.5f $ wire estimate
Cw_xs xs vss 0.5f $ wire estimate
Cw_n1 n1 vss 0.5f $ wire estimate
Cw_d d vss 0.5f $ wire estimate
Cw_sb sb vss 0.5f $ wire estimate
Cw_du du vss 0.5f $ wire estimate
Cw_tout tout vss 1f $ wire estimate
Cw_pout pout vss 1f $ wire estimate: runs to the next cell
.ends
