* fine tdc
* Two 16-stage Vernier arms compare start (FBR) with stop (REF); lead = t(stop) - t(start).
* Arm A: start through the slow chain, stop through the fast chain; its flop j (q) is 1 when
* start still leads after stage j+1, i.e. lead > (j + 0.5) LSB: fdc[16+j].
* Arm B: the mirror (stop slow, start fast); its flop j is 1 when REF leads by more than
* (j + 0.5) LSB, so its qb is 1 when lead > -(j + 0.5) LSB: fdc[15-j].
* The count of ones is 16 at zero lead; count - 16 is the lead in LSBs, saturating at 0 and 32.
*
* LSB: a stage is two inverters sized as the fine line's (pfet twice the nfet). The slow stage
* carries a fine-line load on each node, switched on (fine_line's xw, xwp and xc); the fast stage
* the same switches held off, as on an idle fine-line node. The stage difference is the fine
* line's on/off load difference on a 2.3x stronger driver, so the LSB follows the fine step
* over corners at about 0.75 of it.
* Half LSB: the first slow stage has its middle load off, so after stage k the slow chain has
* gained (k - 0.5) LSB. It is made of the same load, so it cannot drift against the LSB as a
* separate offset delay would; the arms are mirrors, so the zero point is centred by symmetry.
* Flops: each saff samples its slow stage's output (d) against the stage's middle node (db, the
* complement) on the rising edge of the fast stage's output: every compared edge is rising.
* The slow stage carries a small pfet gate that balances the saff's clock load on the fast
* chain against the data loads on the slow chain (without it the chains differ by -2.2 ps a
* stage at ff_cold and 0 at ss_hot, which spreads the LSB over corners twice as the fine step).
*
* arm: latched while each input is low (kit dlxtn_1, as in arm_gate), so only whole pulses
* enter the chains; with arm low both entries stay low, no flop is clocked and fdc holds.
* Each input drives one latch gate and one NAND2 input; its head inverter feeds one slow and
* one fast chain (start: A slow, B fast; stop: A fast, B slow): equal loads on both inputs.
*
* Mismatch: stage inverters of 0.97/1.94 um are the smallest that keep about 1.5 ps sigma on a
* stage's slow-fast difference (four inverters), about 6 ps at stage 16 (half an LSB).
* Needs saff (analog/saff.spice) and the kit's sky130_fd_sc_hd__dlxtn_1.

* slow stage: two inverters, a fine-line load switched in on each node. on, onb and c set the
* middle load: on=vdd, onb=vss and c a net of its own switch it in; the first stage of a chain
* (the half LSB) has on=vss, onb=vdd and c=vss, so the off switches' far side sits on a rail
* (left floating it stopped ngspice: "timestep too small" at 18.8 ns of the tt sweep).
.subckt fine_tdc_slow in mid out on onb c vdd vss
xi1_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52 $ 2.3x the fine line's 0.42 um: LSB about 0.75 fine step with a load a node; stage mismatch about 1.5 ps
xi1_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ twice the nfet, as the fine line: rise matched to the fall
xw1 mid on c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine line's load switch xw: the same device, on
xwp1 mid onb c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine line's xwp: with xw1 a transmission gate, the load follows both edges
xc1 vss c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine line's MOS capacitor xc
xi2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52 $ as xi1_n
xi2_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ as xi1_p
xw2 out vdd c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xw1, always on
xwp2 out vss c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xwp1, always on
xc2 vss c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xc1
xbal vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ balances the saff clock's precharge pfets on the fast output; minimum
* wire estimates
Cw_mid mid vss 1f $ wire estimate
Cw_out out vss 1f $ wire estimate
.ends

* fast stage: as the slow stage with both loads' switches off, their far sides on the rails:
* the capacitor behind an off switch is hidden by it (left out), and no node floats.
.subckt fine_tdc_fast in mid out vdd vss
xi1_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52 $ as the slow stage's: the chains differ only in the loads
xi1_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ as the slow stage's
xw1 mid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine line's xw, off: its drain stays on the node as on an idle fine-line node
xwp1 mid vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine line's xwp, off
xi2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52 $ as xi1_n
xi2_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ as xi1_p
xw2 out vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xw1
xwp2 out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xwp1
* wire estimates
Cw_mid mid vss 1f $ wire estimate
Cw_out out vss 1f $ wire estimate
.ends

.subckt fine_tdc start stop arm fdc0 fdc1 fdc2 fdc3 fdc4 fdc5 fdc6 fdc7 fdc8 fdc9 fdc10 fdc11 fdc12 fdc13 fdc14 fdc15
+ fdc16 fdc17 fdc18 fdc19 fdc20 fdc21 fdc22 fdc23 fdc24 fdc25 fdc26 fdc27 fdc28 fdc29 fdc30 fdc31 vdd vss

* entries: arm latched while the input is low, NAND2, head inverter into two chains
xlat_start arm start vss vss vdd vdd en_start sky130_fd_sc_hd__dlxtn_1 $ kit latch, transparent while start is low; off the timed path
xna_start na_start start na_start_m vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ timed input next to the output; the stack of two drives the head at fanout 3
xnb_start na_start_m en_start vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ held on while armed
xpa_start na_start start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores na well within a half period
xpb_start na_start en_start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds na high while disarmed; untimed, minimum
xh_start_n hs na_start vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two stage inputs with an edge like a stage's
xh_start_p hs na_start vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet
xlat_stop arm stop vss vss vdd vdd en_stop sky130_fd_sc_hd__dlxtn_1 $ kit latch, transparent while stop is low; off the timed path
xna_stop na_stop stop na_stop_m vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ timed input next to the output; the stack of two drives the head at fanout 3
xnb_stop na_stop_m en_stop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ held on while armed
xpa_stop na_stop stop vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores na well within a half period
xpb_stop na_stop en_stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds na high while disarmed; untimed, minimum
xh_stop_n hp na_stop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two stage inputs with an edge like a stage's
xh_stop_p hp na_stop vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet

* arm A: slow chain from start, fast chain from stop; slow stage 1 with its middle load off (half LSB)
xas1 hs as_m1 as_o1 vss vdd vss vdd vss fine_tdc_slow
xas2 as_o1 as_m2 as_o2 vdd vss as_c2 vdd vss fine_tdc_slow
xas3 as_o2 as_m3 as_o3 vdd vss as_c3 vdd vss fine_tdc_slow
xas4 as_o3 as_m4 as_o4 vdd vss as_c4 vdd vss fine_tdc_slow
xas5 as_o4 as_m5 as_o5 vdd vss as_c5 vdd vss fine_tdc_slow
xas6 as_o5 as_m6 as_o6 vdd vss as_c6 vdd vss fine_tdc_slow
xas7 as_o6 as_m7 as_o7 vdd vss as_c7 vdd vss fine_tdc_slow
xas8 as_o7 as_m8 as_o8 vdd vss as_c8 vdd vss fine_tdc_slow
xas9 as_o8 as_m9 as_o9 vdd vss as_c9 vdd vss fine_tdc_slow
xas10 as_o9 as_m10 as_o10 vdd vss as_c10 vdd vss fine_tdc_slow
xas11 as_o10 as_m11 as_o11 vdd vss as_c11 vdd vss fine_tdc_slow
xas12 as_o11 as_m12 as_o12 vdd vss as_c12 vdd vss fine_tdc_slow
xas13 as_o12 as_m13 as_o13 vdd vss as_c13 vdd vss fine_tdc_slow
xas14 as_o13 as_m14 as_o14 vdd vss as_c14 vdd vss fine_tdc_slow
xas15 as_o14 as_m15 as_o15 vdd vss as_c15 vdd vss fine_tdc_slow
xas16 as_o15 as_m16 as_o16 vdd vss as_c16 vdd vss fine_tdc_slow
xaf1 hp af_m1 af_o1 vdd vss fine_tdc_fast
xaf2 af_o1 af_m2 af_o2 vdd vss fine_tdc_fast
xaf3 af_o2 af_m3 af_o3 vdd vss fine_tdc_fast
xaf4 af_o3 af_m4 af_o4 vdd vss fine_tdc_fast
xaf5 af_o4 af_m5 af_o5 vdd vss fine_tdc_fast
xaf6 af_o5 af_m6 af_o6 vdd vss fine_tdc_fast
xaf7 af_o6 af_m7 af_o7 vdd vss fine_tdc_fast
xaf8 af_o7 af_m8 af_o8 vdd vss fine_tdc_fast
xaf9 af_o8 af_m9 af_o9 vdd vss fine_tdc_fast
xaf10 af_o9 af_m10 af_o10 vdd vss fine_tdc_fast
xaf11 af_o10 af_m11 af_o11 vdd vss fine_tdc_fast
xaf12 af_o11 af_m12 af_o12 vdd vss fine_tdc_fast
xaf13 af_o12 af_m13 af_o13 vdd vss fine_tdc_fast
xaf14 af_o13 af_m14 af_o14 vdd vss fine_tdc_fast
xaf15 af_o14 af_m15 af_o15 vdd vss fine_tdc_fast
xaf16 af_o15 af_m16 af_o16 vdd vss fine_tdc_fast
xas17 as_o16 as_m17 as_o17 vdd vss as_c17 vdd vss fine_tdc_slow
xend_af_n af_e af_o16 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52 $ a next stage's input: stage 16 of the fast chain loaded as the others
xend_af_p af_e af_o16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ as xend_af_n
* arm A flops: clock = fast stage output, d = slow stage output, db = its middle node
xqa0 af_o1 as_o1 as_m2 fdc16 aqb0 vdd vss saff
xqa1 af_o2 as_o2 as_m3 fdc17 aqb1 vdd vss saff
xqa2 af_o3 as_o3 as_m4 fdc18 aqb2 vdd vss saff
xqa3 af_o4 as_o4 as_m5 fdc19 aqb3 vdd vss saff
xqa4 af_o5 as_o5 as_m6 fdc20 aqb4 vdd vss saff
xqa5 af_o6 as_o6 as_m7 fdc21 aqb5 vdd vss saff
xqa6 af_o7 as_o7 as_m8 fdc22 aqb6 vdd vss saff
xqa7 af_o8 as_o8 as_m9 fdc23 aqb7 vdd vss saff
xqa8 af_o9 as_o9 as_m10 fdc24 aqb8 vdd vss saff
xqa9 af_o10 as_o10 as_m11 fdc25 aqb9 vdd vss saff
xqa10 af_o11 as_o11 as_m12 fdc26 aqb10 vdd vss saff
xqa11 af_o12 as_o12 as_m13 fdc27 aqb11 vdd vss saff
xqa12 af_o13 as_o13 as_m14 fdc28 aqb12 vdd vss saff
xqa13 af_o14 as_o14 as_m15 fdc29 aqb13 vdd vss saff
xqa14 af_o15 as_o15 as_m16 fdc30 aqb14 vdd vss saff
xqa15 af_o16 as_o16 as_m17 fdc31 aqb15 vdd vss saff

* arm B: slow chain from stop, fast chain from start; slow stage 1 with its middle load off (half LSB)
xbs1 hp bs_m1 bs_o1 vss vdd vss vdd vss fine_tdc_slow
xbs2 bs_o1 bs_m2 bs_o2 vdd vss bs_c2 vdd vss fine_tdc_slow
xbs3 bs_o2 bs_m3 bs_o3 vdd vss bs_c3 vdd vss fine_tdc_slow
xbs4 bs_o3 bs_m4 bs_o4 vdd vss bs_c4 vdd vss fine_tdc_slow
xbs5 bs_o4 bs_m5 bs_o5 vdd vss bs_c5 vdd vss fine_tdc_slow
xbs6 bs_o5 bs_m6 bs_o6 vdd vss bs_c6 vdd vss fine_tdc_slow
xbs7 bs_o6 bs_m7 bs_o7 vdd vss bs_c7 vdd vss fine_tdc_slow
xbs8 bs_o7 bs_m8 bs_o8 vdd vss bs_c8 vdd vss fine_tdc_slow
xbs9 bs_o8 bs_m9 bs_o9 vdd vss bs_c9 vdd vss fine_tdc_slow
xbs10 bs_o9 bs_m10 bs_o10 vdd vss bs_c10 vdd vss fine_tdc_slow
xbs11 bs_o10 bs_m11 bs_o11 vdd vss bs_c11 vdd vss fine_tdc_slow
xbs12 bs_o11 bs_m12 bs_o12 vdd vss bs_c12 vdd vss fine_tdc_slow
xbs13 bs_o12 bs_m13 bs_o13 vdd vss bs_c13 vdd vss fine_tdc_slow
xbs14 bs_o13 bs_m14 bs_o14 vdd vss bs_c14 vdd vss fine_tdc_slow
xbs15 bs_o14 bs_m15 bs_o15 vdd vss bs_c15 vdd vss fine_tdc_slow
xbs16 bs_o15 bs_m16 bs_o16 vdd vss bs_c16 vdd vss fine_tdc_slow
xbf1 hs bf_m1 bf_o1 vdd vss fine_tdc_fast
xbf2 bf_o1 bf_m2 bf_o2 vdd vss fine_tdc_fast
xbf3 bf_o2 bf_m3 bf_o3 vdd vss fine_tdc_fast
xbf4 bf_o3 bf_m4 bf_o4 vdd vss fine_tdc_fast
xbf5 bf_o4 bf_m5 bf_o5 vdd vss fine_tdc_fast
xbf6 bf_o5 bf_m6 bf_o6 vdd vss fine_tdc_fast
xbf7 bf_o6 bf_m7 bf_o7 vdd vss fine_tdc_fast
xbf8 bf_o7 bf_m8 bf_o8 vdd vss fine_tdc_fast
xbf9 bf_o8 bf_m9 bf_o9 vdd vss fine_tdc_fast
xbf10 bf_o9 bf_m10 bf_o10 vdd vss fine_tdc_fast
xbf11 bf_o10 bf_m11 bf_o11 vdd vss fine_tdc_fast
xbf12 bf_o11 bf_m12 bf_o12 vdd vss fine_tdc_fast
xbf13 bf_o12 bf_m13 bf_o13 vdd vss fine_tdc_fast
xbf14 bf_o13 bf_m14 bf_o14 vdd vss fine_tdc_fast
xbf15 bf_o14 bf_m15 bf_o15 vdd vss fine_tdc_fast
xbf16 bf_o15 bf_m16 bf_o16 vdd vss fine_tdc_fast
xbs17 bs_o16 bs_m17 bs_o17 vdd vss bs_c17 vdd vss fine_tdc_slow
xend_bf_n bf_e bf_o16 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52 $ a next stage's input: stage 16 of the fast chain loaded as the others
xend_bf_p bf_e bf_o16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ as xend_bf_n
* arm B flops: clock = fast stage output, d = slow stage output, db = its middle node
xqb0 bf_o1 bs_o1 bs_m2 bq0 fdc15 vdd vss saff
xqb1 bf_o2 bs_o2 bs_m3 bq1 fdc14 vdd vss saff
xqb2 bf_o3 bs_o3 bs_m4 bq2 fdc13 vdd vss saff
xqb3 bf_o4 bs_o4 bs_m5 bq3 fdc12 vdd vss saff
xqb4 bf_o5 bs_o5 bs_m6 bq4 fdc11 vdd vss saff
xqb5 bf_o6 bs_o6 bs_m7 bq5 fdc10 vdd vss saff
xqb6 bf_o7 bs_o7 bs_m8 bq6 fdc9 vdd vss saff
xqb7 bf_o8 bs_o8 bs_m9 bq7 fdc8 vdd vss saff
xqb8 bf_o9 bs_o9 bs_m10 bq8 fdc7 vdd vss saff
xqb9 bf_o10 bs_o10 bs_m11 bq9 fdc6 vdd vss saff
xqb10 bf_o11 bs_o11 bs_m12 bq10 fdc5 vdd vss saff
xqb11 bf_o12 bs_o12 bs_m13 bq11 fdc4 vdd vss saff
xqb12 bf_o13 bs_o13 bs_m14 bq12 fdc3 vdd vss saff
xqb13 bf_o14 bs_o14 bs_m15 bq13 fdc2 vdd vss saff
xqb14 bf_o15 bs_o15 bs_m16 bq14 fdc1 vdd vss saff
xqb15 bf_o16 bs_o16 bs_m17 bq15 fdc0 vdd vss saff

* wire estimates
Cw_en_start en_start vss 1f $ wire estimate
Cw_na_start na_start vss 1f $ wire estimate
Cw_na_start_m na_start_m vss 0.5f $ wire estimate
Cw_en_stop en_stop vss 1f $ wire estimate
Cw_na_stop na_stop vss 1f $ wire estimate
Cw_na_stop_m na_stop_m vss 0.5f $ wire estimate
Cw_hs hs vss 2f $ wire estimate: two chain inputs apart
Cw_hp hp vss 2f $ wire estimate: two chain inputs apart
.ends
