* arm gate and clock buffer
* One copy makes REF (en held high), one FBR (en held high), one the snapshot's clock (en = arm),
* so REF and FBR, equally loaded, differ only by mismatch (R8, R16). Timed path:
* NAND2 and three inverters, wide devices for matching (the kit's dlclkp_1 and clkbuf_16 gave
* 12 to 29 ps between two copies at ss_hot). en is latched while in is low, so arm may move at
* any phase and only whole pulses pass.
.subckt arm_gate in en out vdd vss
* enable latch: transparent while in is low
xlatch en in vss vss vdd vdd en_latched sky130_fd_sc_hd__dlxtn_1 $ kit latch, off the timed path
* NAND2: in is the timed input
xna_in mid in na_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top of the stack: in switches next to the output
xna_en na_s en_latched vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ held on while enabled
xpa_in mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matching
xpa_en mid en_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds mid high while disabled
* buffer, fanout about 4 a stage into about 300 fF
xb1_n b1 mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for matching
xb1_p b1 mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for matching
xb2_n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fanout 3
xb2_p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ fanout 3
xb3_n out b2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 300 fF in about 50 ps at tt
xb3_p out b2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 300 fF in about 50 ps at tt
* wire estimates
Cw_en_latched en_latched vss 1f $ wire estimate
Cw_na_s na_s vss 0.5f $ wire estimate
Cw_mid mid vss 1f $ wire estimate
Cw_b1 b1 vss 2f $ wire estimate
Cw_b2 b2 vss 3f $ wire estimate
.ends
