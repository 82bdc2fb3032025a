* coarse delay line
* 28 coarse_cell; tap k = f(k+1) for k = 0..26, tap 27+m = r(27-m) for m = 0..26 (f forward, r return node)
* in TDC mode fb enters f1 non-inverted: taps 0..26 carry fb at even k, inverted at odd k;
* taps 27..53 carry fb inverted at even k, non-inverted at odd k (27 and 26 are two gates apart)
* ct27 is not used (cell 27 always turns); drive it low
* p<i> is cell i's select s, chained: a cell passes only behind passing cells
.subckt coarse_line in out fb ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 tdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 mark vdd vss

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

* carry marker: a copy of the return path driven by the selects. mk<j> = nand(p<j>, mk<j+1>)
* rests as r(j) would at the present code, so each select change launches one edge at its own
* stage, which runs to mark as an edge runs down the return nands to out
* marker stage 26
xmk26_na mk26 vdd mk26_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the return nand
xmk26_nb mk26_m p26 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the return nand
xmk26_pa mk26 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the return nand
xmk26_pb mk26 p26 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5 $ as the return nand
xmd26_na md26 mk26 md26_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ next cell's dummy nand
xmd26_nb md26_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off
xmd26_pa md26 mk26 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ next cell's dummy nand
xmc26 mk26 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ as a tap's snapshot input
* marker stage 25
xmk25_na mk25 mk26 mk25_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk25_nb mk25_m p25 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk25_pa mk25 mk26 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk25_pb mk25 p25 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd25_na md25 mk25 md25_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd25_nb md25_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd25_pa md25 mk25 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc25 mk25 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 24
xmk24_na mk24 mk25 mk24_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk24_nb mk24_m p24 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk24_pa mk24 mk25 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk24_pb mk24 p24 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd24_na md24 mk24 md24_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd24_nb md24_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd24_pa md24 mk24 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc24 mk24 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 23
xmk23_na mk23 mk24 mk23_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk23_nb mk23_m p23 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk23_pa mk23 mk24 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk23_pb mk23 p23 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd23_na md23 mk23 md23_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd23_nb md23_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd23_pa md23 mk23 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc23 mk23 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 22
xmk22_na mk22 mk23 mk22_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk22_nb mk22_m p22 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk22_pa mk22 mk23 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk22_pb mk22 p22 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd22_na md22 mk22 md22_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd22_nb md22_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd22_pa md22 mk22 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc22 mk22 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 21
xmk21_na mk21 mk22 mk21_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk21_nb mk21_m p21 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk21_pa mk21 mk22 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk21_pb mk21 p21 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd21_na md21 mk21 md21_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd21_nb md21_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd21_pa md21 mk21 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc21 mk21 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 20
xmk20_na mk20 mk21 mk20_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk20_nb mk20_m p20 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk20_pa mk20 mk21 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk20_pb mk20 p20 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd20_na md20 mk20 md20_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd20_nb md20_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd20_pa md20 mk20 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc20 mk20 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 19
xmk19_na mk19 mk20 mk19_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk19_nb mk19_m p19 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk19_pa mk19 mk20 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk19_pb mk19 p19 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd19_na md19 mk19 md19_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd19_nb md19_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd19_pa md19 mk19 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc19 mk19 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 18
xmk18_na mk18 mk19 mk18_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk18_nb mk18_m p18 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk18_pa mk18 mk19 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk18_pb mk18 p18 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd18_na md18 mk18 md18_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd18_nb md18_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd18_pa md18 mk18 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc18 mk18 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 17
xmk17_na mk17 mk18 mk17_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk17_nb mk17_m p17 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk17_pa mk17 mk18 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk17_pb mk17 p17 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd17_na md17 mk17 md17_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd17_nb md17_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd17_pa md17 mk17 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc17 mk17 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 16
xmk16_na mk16 mk17 mk16_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk16_nb mk16_m p16 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk16_pa mk16 mk17 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk16_pb mk16 p16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd16_na md16 mk16 md16_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd16_nb md16_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd16_pa md16 mk16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc16 mk16 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 15
xmk15_na mk15 mk16 mk15_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk15_nb mk15_m p15 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk15_pa mk15 mk16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk15_pb mk15 p15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd15_na md15 mk15 md15_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd15_nb md15_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd15_pa md15 mk15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc15 mk15 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 14
xmk14_na mk14 mk15 mk14_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk14_nb mk14_m p14 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk14_pa mk14 mk15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk14_pb mk14 p14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd14_na md14 mk14 md14_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd14_nb md14_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd14_pa md14 mk14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc14 mk14 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 13
xmk13_na mk13 mk14 mk13_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk13_nb mk13_m p13 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk13_pa mk13 mk14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk13_pb mk13 p13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd13_na md13 mk13 md13_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd13_nb md13_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd13_pa md13 mk13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc13 mk13 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 12
xmk12_na mk12 mk13 mk12_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk12_nb mk12_m p12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk12_pa mk12 mk13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk12_pb mk12 p12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd12_na md12 mk12 md12_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd12_nb md12_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd12_pa md12 mk12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc12 mk12 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 11
xmk11_na mk11 mk12 mk11_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk11_nb mk11_m p11 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk11_pa mk11 mk12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk11_pb mk11 p11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd11_na md11 mk11 md11_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd11_nb md11_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd11_pa md11 mk11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc11 mk11 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 10
xmk10_na mk10 mk11 mk10_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk10_nb mk10_m p10 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk10_pa mk10 mk11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk10_pb mk10 p10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd10_na md10 mk10 md10_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd10_nb md10_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd10_pa md10 mk10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc10 mk10 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 9
xmk9_na mk9 mk10 mk9_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk9_nb mk9_m p9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk9_pa mk9 mk10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk9_pb mk9 p9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd9_na md9 mk9 md9_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd9_nb md9_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd9_pa md9 mk9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc9 mk9 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 8
xmk8_na mk8 mk9 mk8_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk8_nb mk8_m p8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk8_pa mk8 mk9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk8_pb mk8 p8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd8_na md8 mk8 md8_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd8_nb md8_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd8_pa md8 mk8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc8 mk8 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 7
xmk7_na mk7 mk8 mk7_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk7_nb mk7_m p7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk7_pa mk7 mk8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk7_pb mk7 p7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd7_na md7 mk7 md7_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd7_nb md7_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd7_pa md7 mk7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc7 mk7 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 6
xmk6_na mk6 mk7 mk6_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk6_nb mk6_m p6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk6_pa mk6 mk7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk6_pb mk6 p6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd6_na md6 mk6 md6_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd6_nb md6_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd6_pa md6 mk6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc6 mk6 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 5
xmk5_na mk5 mk6 mk5_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk5_nb mk5_m p5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk5_pa mk5 mk6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk5_pb mk5 p5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd5_na md5 mk5 md5_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd5_nb md5_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd5_pa md5 mk5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc5 mk5 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 4
xmk4_na mk4 mk5 mk4_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk4_nb mk4_m p4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk4_pa mk4 mk5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk4_pb mk4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd4_na md4 mk4 md4_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd4_nb md4_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd4_pa md4 mk4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc4 mk4 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 3
xmk3_na mk3 mk4 mk3_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3_nb mk3_m p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3_pa mk3 mk4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk3_pb mk3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd3_na md3 mk3 md3_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd3_nb md3_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd3_pa md3 mk3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc3 mk3 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 2
xmk2_na mk2 mk3 mk2_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk2_nb mk2_m p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk2_pa mk2 mk3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk2_pb mk2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmd2_na md2 mk2 md2_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42
xmd2_nb md2_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2_pa md2 mk2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
xmc2 mk2 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker stage 1
xmk1_na mk1 mk2 mk1_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk1_nb mk1_m p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk1_pa mk1 mk2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmk1_pb mk1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xmc1 mk1 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* marker join copies: mk0 as rin0 (its static input is p0, so a carry at cell 0 flips it too),
* mark as out (cell 0's return nand with its turn input static)
xmk0_na mk0 mk1 mk0_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the return join
xmk0_nb mk0_m p0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the return join
xmk0_pa mk0 mk1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the return join
xmk0_pb mk0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5 $ full width: p0 drives this gate at a carry from code 0
xmd0_na md0 mk0 md0_m vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ cell 0's dummy nand
xmd0_nb md0_m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off
xmd0_pa md0 mk0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=0.15 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ cell 0's dummy nand
xmo_na mark mk0 mo_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as cell 0's return nand
xmo_nb mo_m vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as cell 0's return nand
xmo_pa mark mk0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as cell 0's return nand
xmo_pb mark vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ held off, as cell 0's turn-side pfet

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
* marker wires, as the taps'
Cw_mk26 mk26 vss 1f
Cw_mk25 mk25 vss 1f
Cw_mk24 mk24 vss 1f
Cw_mk23 mk23 vss 1f
Cw_mk22 mk22 vss 1f
Cw_mk21 mk21 vss 1f
Cw_mk20 mk20 vss 1f
Cw_mk19 mk19 vss 1f
Cw_mk18 mk18 vss 1f
Cw_mk17 mk17 vss 1f
Cw_mk16 mk16 vss 1f
Cw_mk15 mk15 vss 1f
Cw_mk14 mk14 vss 1f
Cw_mk13 mk13 vss 1f
Cw_mk12 mk12 vss 1f
Cw_mk11 mk11 vss 1f
Cw_mk10 mk10 vss 1f
Cw_mk9 mk9 vss 1f
Cw_mk8 mk8 vss 1f
Cw_mk7 mk7 vss 1f
Cw_mk6 mk6 vss 1f
Cw_mk5 mk5 vss 1f
Cw_mk4 mk4 vss 1f
Cw_mk3 mk3 vss 1f
Cw_mk2 mk2 vss 1f
Cw_mk1 mk1 vss 1f
Cw_mk0 mk0 vss 0.5f $ as rin0
Cw_mark mark vss 0.5f $ wire estimate
.ends
