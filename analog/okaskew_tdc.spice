* okaskew two-step TDC
* The supply is vpwr: ngspice drops a node named vdd from an instance line of 99 nodes or more
* while the corner header defines .param vdd (doc/failures.md)
.subckt okaskew_tdc ref ref_in fbr arm_c arm_f
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53
+ fdc0 fdc1 fdc2 fdc3 fdc4 fdc5 fdc6 fdc7 fdc8 fdc9 fdc10 fdc11 fdc12 fdc13 fdc14 fdc15 fdc16 fdc17 fdc18 fdc19 fdc20 fdc21 fdc22 fdc23 fdc24 fdc25 fdc26 fdc27 fdc28 fdc29 fdc30 fdc31
+ vpwr vss

* snapshot, clocked by its own copy of REF's arm gate on rx(CLK_IN); tap k's flop gives the
* controller fb's level, its inverted taps through qb
xsnap ref_in arm_c tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 q0 sq1 q2 sq3 q4 sq5 q6 sq7 q8 sq9 q10 sq11 q12 sq13 q14 sq15 q16 sq17 q18 sq19 q20 sq21 q22 sq23 q24 sq25 q26 q27 sq28 q29 sq30 q31 sq32 q33 sq34 q35 sq36 q37 sq38 q39 sq40 q41 sq42 q43 sq44 q45 sq46 q47 sq48 q49 sq50 q51 sq52 q53 sqb0 q1 sqb2 q3 sqb4 q5 sqb6 q7 sqb8 q9 sqb10 q11 sqb12 q13 sqb14 q15 sqb16 q17 sqb18 q19 sqb20 q21 sqb22 q23 sqb24 q25 sqb26 sqb27 q28 sqb29 q30 sqb31 q32 sqb33 q34 sqb35 q36 sqb37 q38 sqb39 q40 sqb41 q42 sqb43 q44 sqb45 q46 sqb47 q48 sqb49 q50 sqb51 q52 sqb53 vpwr vss snapshot

* fine Vernier: FBR against REF, the pair the window detector compares (R16); FBR starts
xtdc fbr ref arm_f fdc0 fdc1 fdc2 fdc3 fdc4 fdc5 fdc6 fdc7 fdc8 fdc9 fdc10 fdc11 fdc12 fdc13 fdc14 fdc15 fdc16 fdc17 fdc18 fdc19 fdc20 fdc21 fdc22 fdc23 fdc24 fdc25 fdc26 fdc27 fdc28 fdc29 fdc30 fdc31 vpwr vss fine_tdc

.ends
