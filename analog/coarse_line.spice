* coarse delay line
* 28 coarse_cell; tap k = f(k+1) for k = 0..26, tap 27+m = r(27-m) for m = 0..26 (f forward, r return node)
* in TDC mode fb enters f1 non-inverted: taps 0..26 carry fb at even k, inverted at odd k;
* taps 27..53 carry fb inverted at even k, non-inverted at odd k (27 and 26 are two gates apart)
* ct27 is not used (cell 27 always turns); drive it low
* p<i> is cell i's select s, chained: a cell passes only behind passing cells
.subckt coarse_line in out fb ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 tdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 vdd vss

* cell 0: REF in, turns in TDC mode
xc0 in a0 rin0 out t0 t0d ct0 vss tdc vdd p0 vdd vss coarse_cell
* fb entry, matched to REF through cell 0's forward nand
xfe_na b0 fb fe_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as cell 0's forward nand
xfe_nb fe_m tdc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the cell's nands
xfe_pa b0 fb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the cell's nands
xfe_pb b0 tdc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static side, as the cell's select pfet
* forward join: f1 = in.s0 + fb.tdc
xfj_na tap0 a0 fj_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the cell's nands
xfj_nb fj_m b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the cell's nands
xfj_pa tap0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the cell's nands
xfj_pb tap0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the cell's nands
* return join: r1 held out in TDC mode
xrj_na rin0 tap53 rj_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the cell's nands
xrj_nb rj_m holdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the cell's nands
xrj_pa rin0 tap53 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the cell's nands
xrj_pb rin0 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static side, as the cell's select pfet
* code 0 path gets the two join delays too
xm1_na t0m t0 m1_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the forward join
xm1_nb m1_m vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the cell's nands
xm1_pa t0m t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the cell's nands
xm1_pb t0m vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the cell's nands
xm2_na t0d t0m m2_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the return join
xm2_nb m2_m vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the cell's nands
xm2_pa t0d t0m vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the cell's nands
xm2_pb t0d vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static side, as the cell's select pfet
* a0 and b0 loaded as a forward node, so code 1 adds one full step
xla0_na la0 a0 la0_m vss sky130_fd_pr__nfet_01v8 w=4.42 l=0.15 ad=1.282 as=1.282 pd=9.42 ps=9.42 $ a cell's two nand inputs and clock inverter
xla0_nb la0_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off, minimum
xla0_pa la0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.42 l=0.15 ad=1.572 as=1.572 pd=11.42 ps=11.42 $ as above
xla0_c a0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ stands for a tap's saff input
xlb0_na lb0 b0 lb0_m vss sky130_fd_pr__nfet_01v8 w=4.42 l=0.15 ad=1.282 as=1.282 pd=9.42 ps=9.42 $ a cell's two nand inputs and clock inverter
xlb0_nb lb0_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off, minimum
xlb0_pa lb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.42 l=0.15 ad=1.572 as=1.572 pd=11.42 ps=11.42 $ as above
xlb0_c b0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ stands for a tap's saff input
* loads as seen by the joins
xml1_na ml1 t0m ml1_m vss sky130_fd_pr__nfet_01v8 w=4.42 l=0.15 ad=1.282 as=1.282 pd=9.42 ps=9.42 $ cell 1's two nand inputs and clock inverter
xml1_nb ml1_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off, minimum
xml1_pa ml1 t0m vdd vdd sky130_fd_pr__pfet_01v8 w=5.42 l=0.15 ad=1.572 as=1.572 pd=11.42 ps=11.42 $ as ml1_na
xml1_c t0m vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ stands for the tap's saff input
xml2_na ml2 t0d ml2_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ the dummy nand on rin0
xml2_nb ml2_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off, minimum
xml2_pa ml2 t0d vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ as ml2_na
* cells 1..26
xc1 tap0 tap1 tap52 tap53 t1 t1 ct1 tdc vss p0 p1 vdd vss coarse_cell
xc2 tap1 tap2 tap51 tap52 t2 t2 ct2 tdc vss p1 p2 vdd vss coarse_cell
xc3 tap2 tap3 tap50 tap51 t3 t3 ct3 tdc vss p2 p3 vdd vss coarse_cell
xc4 tap3 tap4 tap49 tap50 t4 t4 ct4 tdc vss p3 p4 vdd vss coarse_cell
xc5 tap4 tap5 tap48 tap49 t5 t5 ct5 tdc vss p4 p5 vdd vss coarse_cell
xc6 tap5 tap6 tap47 tap48 t6 t6 ct6 tdc vss p5 p6 vdd vss coarse_cell
xc7 tap6 tap7 tap46 tap47 t7 t7 ct7 tdc vss p6 p7 vdd vss coarse_cell
xc8 tap7 tap8 tap45 tap46 t8 t8 ct8 tdc vss p7 p8 vdd vss coarse_cell
xc9 tap8 tap9 tap44 tap45 t9 t9 ct9 tdc vss p8 p9 vdd vss coarse_cell
xc10 tap9 tap10 tap43 tap44 t10 t10 ct10 tdc vss p9 p10 vdd vss coarse_cell
xc11 tap10 tap11 tap42 tap43 t11 t11 ct11 tdc vss p10 p11 vdd vss coarse_cell
xc12 tap11 tap12 tap41 tap42 t12 t12 ct12 tdc vss p11 p12 vdd vss coarse_cell
xc13 tap12 tap13 tap40 tap41 t13 t13 ct13 tdc vss p12 p13 vdd vss coarse_cell
xc14 tap13 tap14 tap39 tap40 t14 t14 ct14 tdc vss p13 p14 vdd vss coarse_cell
xc15 tap14 tap15 tap38 tap39 t15 t15 ct15 tdc vss p14 p15 vdd vss coarse_cell
xc16 tap15 tap16 tap37 tap38 t16 t16 ct16 tdc vss p15 p16 vdd vss coarse_cell
xc17 tap16 tap17 tap36 tap37 t17 t17 ct17 tdc vss p16 p17 vdd vss coarse_cell
xc18 tap17 tap18 tap35 tap36 t18 t18 ct18 tdc vss p17 p18 vdd vss coarse_cell
xc19 tap18 tap19 tap34 tap35 t19 t19 ct19 tdc vss p18 p19 vdd vss coarse_cell
xc20 tap19 tap20 tap33 tap34 t20 t20 ct20 tdc vss p19 p20 vdd vss coarse_cell
xc21 tap20 tap21 tap32 tap33 t21 t21 ct21 tdc vss p20 p21 vdd vss coarse_cell
xc22 tap21 tap22 tap31 tap32 t22 t22 ct22 tdc vss p21 p22 vdd vss coarse_cell
xc23 tap22 tap23 tap30 tap31 t23 t23 ct23 tdc vss p22 p23 vdd vss coarse_cell
xc24 tap23 tap24 tap29 tap30 t24 t24 ct24 tdc vss p23 p24 vdd vss coarse_cell
xc25 tap24 tap25 tap28 tap29 t25 t25 ct25 tdc vss p24 p25 vdd vss coarse_cell
xc26 tap25 tap26 tap27 tap28 t26 t26 ct26 tdc vss p25 p26 vdd vss coarse_cell
* cell 27 always turns; its forward output only loads
xc27 tap26 f28 vdd tap27 t27 t27 vss vss vdd p26 p27 vdd vss coarse_cell

* hold release retimed to a high phase of in (out ignores rin0 then)
xhi_n inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhi_p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* latch transparent while in low
xh1_n tdc inb ha vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh1_p tdc in ha vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh1q_n hb ha vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh1q_p hb ha vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh1k_na ha in h1k_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while the latch is shut
xh1k_nb h1k_n hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh1k_pa ha inb h1k_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while the latch is shut
xh1k_pb h1k_p hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* latch transparent while in high
xh2_n hb in hc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh2_p hb inb hc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh2q_n hd hc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh2q_p hd hc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh2k_na hc inb h2k_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while the latch is shut
xh2k_nb h2k_n hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xh2k_pa hc in h2k_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on only while the latch is shut
xh2k_pb h2k_p hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* holdb = not (tdc + retimed tdc): set at once, released late
xho_na holdb tdc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall: hold must lead fb into r1
xho_nb holdb hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xho_pa ho_m hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xho_pb holdb tdc ho_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair

* wire estimates
Cw_tap0 tap0 vss 1f $ wire estimate
Cw_tap1 tap1 vss 1f $ wire estimate
Cw_tap2 tap2 vss 1f $ wire estimate
Cw_tap3 tap3 vss 1f $ wire estimate
Cw_tap4 tap4 vss 1f $ wire estimate
Cw_tap5 tap5 vss 1f $ wire estimate
Cw_tap6 tap6 vss 1f $ wire estimate
Cw_tap7 tap7 vss 1f $ wire estimate
Cw_tap8 tap8 vss 1f $ wire estimate
Cw_tap9 tap9 vss 1f $ wire estimate
Cw_tap10 tap10 vss 1f $ wire estimate
Cw_tap11 tap11 vss 1f $ wire estimate
Cw_tap12 tap12 vss 1f $ wire estimate
Cw_tap13 tap13 vss 1f $ wire estimate
Cw_tap14 tap14 vss 1f $ wire estimate
Cw_tap15 tap15 vss 1f $ wire estimate
Cw_tap16 tap16 vss 1f $ wire estimate
Cw_tap17 tap17 vss 1f $ wire estimate
Cw_tap18 tap18 vss 1f $ wire estimate
Cw_tap19 tap19 vss 1f $ wire estimate
Cw_tap20 tap20 vss 1f $ wire estimate
Cw_tap21 tap21 vss 1f $ wire estimate
Cw_tap22 tap22 vss 1f $ wire estimate
Cw_tap23 tap23 vss 1f $ wire estimate
Cw_tap24 tap24 vss 1f $ wire estimate
Cw_tap25 tap25 vss 1f $ wire estimate
Cw_tap26 tap26 vss 1f $ wire estimate
Cw_tap27 tap27 vss 1f $ wire estimate
Cw_tap28 tap28 vss 1f $ wire estimate
Cw_tap29 tap29 vss 1f $ wire estimate
Cw_tap30 tap30 vss 1f $ wire estimate
Cw_tap31 tap31 vss 1f $ wire estimate
Cw_tap32 tap32 vss 1f $ wire estimate
Cw_tap33 tap33 vss 1f $ wire estimate
Cw_tap34 tap34 vss 1f $ wire estimate
Cw_tap35 tap35 vss 1f $ wire estimate
Cw_tap36 tap36 vss 1f $ wire estimate
Cw_tap37 tap37 vss 1f $ wire estimate
Cw_tap38 tap38 vss 1f $ wire estimate
Cw_tap39 tap39 vss 1f $ wire estimate
Cw_tap40 tap40 vss 1f $ wire estimate
Cw_tap41 tap41 vss 1f $ wire estimate
Cw_tap42 tap42 vss 1f $ wire estimate
Cw_tap43 tap43 vss 1f $ wire estimate
Cw_tap44 tap44 vss 1f $ wire estimate
Cw_tap45 tap45 vss 1f $ wire estimate
Cw_tap46 tap46 vss 1f $ wire estimate
Cw_tap47 tap47 vss 1f $ wire estimate
Cw_tap48 tap48 vss 1f $ wire estimate
Cw_tap49 tap49 vss 1f $ wire estimate
Cw_tap50 tap50 vss 1f $ wire estimate
Cw_tap51 tap51 vss 1f $ wire estimate
Cw_tap52 tap52 vss 1f $ wire estimate
Cw_tap53 tap53 vss 1f $ wire estimate
Cw_a0 a0 vss 0.5f $ wire estimate
Cw_b0 b0 vss 0.5f $ wire estimate
Cw_la0 la0 vss 0.5f $ wire estimate
Cw_lb0 lb0 vss 0.5f $ wire estimate
Cw_rin0 rin0 vss 0.5f $ wire estimate
Cw_t0m t0m vss 0.5f $ wire estimate
Cw_t0d t0d vss 0.5f $ wire estimate
Cw_f28 f28 vss 0.5f $ wire estimate
Cw_ml1 ml1 vss 0.5f $ wire estimate
Cw_ml2 ml2 vss 0.5f $ wire estimate
Cw_inb inb vss 0.5f $ wire estimate
Cw_ha ha vss 0.5f $ wire estimate
Cw_hb hb vss 0.5f $ wire estimate
Cw_hc hc vss 0.5f $ wire estimate
Cw_hd hd vss 0.5f $ wire estimate
Cw_holdb holdb vss 0.5f $ wire estimate
.ends
