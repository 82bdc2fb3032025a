* snapshot flops
.subckt snapshot ref_in arm tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31 qb32 qb33 qb34 qb35 qb36 qb37 qb38 qb39 qb40 qb41 qb42 qb43 qb44 qb45 qb46 qb47 qb48 qb49 qb50 qb51 qb52 qb53 vdd vss

* armed REF edge: rx(CLK_IN) through the third copy of REF's arm gate and buffer, so the flops
* sample at REF's edge (R8); the gate's latch opens only while ref_in is low, so arm may move at any phase
xgate ref_in arm snap_clk vdd vss arm_gate

* threshold for db: a self-biased NAND-shaped stage, as the taps are NAND outputs
xvr_p1 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up width
xvr_p2 vref vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off twin, as in the NAND
xvr_n1 vref vref vr_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND stack
xvr_n2 vr_m vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND stack, on
xvr_c vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds vref against 54 kicks
Cw_vr_m vr_m vss 0.5f $ wire estimate

* flops
xs0 snap_clk tap0 vref q0 qb0 vdd vss saff
xs1 snap_clk tap1 vref q1 qb1 vdd vss saff
xs2 snap_clk tap2 vref q2 qb2 vdd vss saff
xs3 snap_clk tap3 vref q3 qb3 vdd vss saff
xs4 snap_clk tap4 vref q4 qb4 vdd vss saff
xs5 snap_clk tap5 vref q5 qb5 vdd vss saff
xs6 snap_clk tap6 vref q6 qb6 vdd vss saff
xs7 snap_clk tap7 vref q7 qb7 vdd vss saff
xs8 snap_clk tap8 vref q8 qb8 vdd vss saff
xs9 snap_clk tap9 vref q9 qb9 vdd vss saff
xs10 snap_clk tap10 vref q10 qb10 vdd vss saff
xs11 snap_clk tap11 vref q11 qb11 vdd vss saff
xs12 snap_clk tap12 vref q12 qb12 vdd vss saff
xs13 snap_clk tap13 vref q13 qb13 vdd vss saff
xs14 snap_clk tap14 vref q14 qb14 vdd vss saff
xs15 snap_clk tap15 vref q15 qb15 vdd vss saff
xs16 snap_clk tap16 vref q16 qb16 vdd vss saff
xs17 snap_clk tap17 vref q17 qb17 vdd vss saff
xs18 snap_clk tap18 vref q18 qb18 vdd vss saff
xs19 snap_clk tap19 vref q19 qb19 vdd vss saff
xs20 snap_clk tap20 vref q20 qb20 vdd vss saff
xs21 snap_clk tap21 vref q21 qb21 vdd vss saff
xs22 snap_clk tap22 vref q22 qb22 vdd vss saff
xs23 snap_clk tap23 vref q23 qb23 vdd vss saff
xs24 snap_clk tap24 vref q24 qb24 vdd vss saff
xs25 snap_clk tap25 vref q25 qb25 vdd vss saff
xs26 snap_clk tap26 vref q26 qb26 vdd vss saff
xs27 snap_clk tap27 vref q27 qb27 vdd vss saff
xs28 snap_clk tap28 vref q28 qb28 vdd vss saff
xs29 snap_clk tap29 vref q29 qb29 vdd vss saff
xs30 snap_clk tap30 vref q30 qb30 vdd vss saff
xs31 snap_clk tap31 vref q31 qb31 vdd vss saff
xs32 snap_clk tap32 vref q32 qb32 vdd vss saff
xs33 snap_clk tap33 vref q33 qb33 vdd vss saff
xs34 snap_clk tap34 vref q34 qb34 vdd vss saff
xs35 snap_clk tap35 vref q35 qb35 vdd vss saff
xs36 snap_clk tap36 vref q36 qb36 vdd vss saff
xs37 snap_clk tap37 vref q37 qb37 vdd vss saff
xs38 snap_clk tap38 vref q38 qb38 vdd vss saff
xs39 snap_clk tap39 vref q39 qb39 vdd vss saff
xs40 snap_clk tap40 vref q40 qb40 vdd vss saff
xs41 snap_clk tap41 vref q41 qb41 vdd vss saff
xs42 snap_clk tap42 vref q42 qb42 vdd vss saff
xs43 snap_clk tap43 vref q43 qb43 vdd vss saff
xs44 snap_clk tap44 vref q44 qb44 vdd vss saff
xs45 snap_clk tap45 vref q45 qb45 vdd vss saff
xs46 snap_clk tap46 vref q46 qb46 vdd vss saff
xs47 snap_clk tap47 vref q47 qb47 vdd vss saff
xs48 snap_clk tap48 vref q48 qb48 vdd vss saff
xs49 snap_clk tap49 vref q49 qb49 vdd vss saff
xs50 snap_clk tap50 vref q50 qb50 vdd vss saff
xs51 snap_clk tap51 vref q51 qb51 vdd vss saff
xs52 snap_clk tap52 vref q52 qb52 vdd vss saff
xs53 snap_clk tap53 vref q53 qb53 vdd vss saff
Cw_snap_clk snap_clk vss 20f $ wire estimate, clock spine along the line
.ends
