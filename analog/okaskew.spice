* okaskew core
* The supply is vpwr: ngspice drops a node named vdd from an instance line of 99 nodes or more
* while the corner header defines .param vdd (doc/failures.md)
.subckt okaskew clk_in clk_fb clk_out clk_ctl fb_seen fe fl ce cl
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53
+ fdc0 fdc1 fdc2 fdc3 fdc4 fdc5 fdc6 fdc7 fdc8 fdc9 fdc10 fdc11 fdc12 fdc13 fdc14 fdc15 fdc16 fdc17 fdc18 fdc19 fdc20 fdc21 fdc22 fdc23 fdc24 fdc25 fdc26 fdc27 fdc28 fdc29 fdc30 fdc31
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15
+ inv off tdc arm_c arm_f fb_clr fhold vpwr vss
xtrack clk_in clk_fb clk_out clk_ctl ref ref_in fbr fb_seen fe fl ce cl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 inv off tdc fb_clr fhold vpwr vss okaskew_track
xtdc ref ref_in fbr arm_c arm_f tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 fdc0 fdc1 fdc2 fdc3 fdc4 fdc5 fdc6 fdc7 fdc8 fdc9 fdc10 fdc11 fdc12 fdc13 fdc14 fdc15 fdc16 fdc17 fdc18 fdc19 fdc20 fdc21 fdc22 fdc23 fdc24 fdc25 fdc26 fdc27 fdc28 fdc29 fdc30 fdc31 vpwr vss okaskew_tdc
.ends
