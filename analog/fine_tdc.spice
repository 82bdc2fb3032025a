* fine tdc
* Two 16-stage Vernier arms compare start (FBR) with stop (REF); lead = t(stop) - t(start).
* Arm A: start through the slow chain, stop through the fast chain; its flop j (q) is 1 when
* start still leads after stage j+1 by more than the flop's threshold, (j + 0.5) LSB: fdc[16+j].
* Arm B: the mirror (stop slow, start fast); its flop j is 1 when REF leads by more than
* (j + 0.5) LSB, so its qb is 1 when lead > -(j + 0.5) LSB: fdc[15-j].
* The count of ones is 16 at zero lead; count - 16 is the lead in LSBs, saturating at 0 and 32.
*
* LSB: a stage is two inverters sized as the fine line's (pfet twice the nfet, 2.8x wider). The
* slow stage carries one fine-line load (fine_line's xw, xwp and xc, switched on for good) on
* each node; the fast stage is the same without them. The stage difference is two fine-line
* loads on a 2.8x stronger driver, so the LSB follows the fine step over corners.
* Flops: buffers keep the saff inputs off the chains (its input pair is a small capacitance
* until clocked and a large one after, which slowed the slow edge near every threshold). In the
* slow stage d = inv(mid) rises and db = inv(out) falls; in the fast stage ck = inv(mid) rises
* and clocks the flop, and a dummy buffer loads out as db's buffer does. Every compared edge
* is rising, and both chains carry the same buffers.
* Threshold offset: the saff decides well after its clock crosses half supply (some 35 to 55
* ps, set by the saff and the minimum buffers, not by the stage), so with equal stages a flop at
* stage k read 1 from lead > (k - 3.4) LSB at 1.18 um stages (tt; 3.5 at ff_cold). Seven more
* loads on the first slow stage (3.5 LSB) put the thresholds back near (j + 0.5) LSB. They
* are the LSB's own load; the arms are mirrors, so the zero point is centred by symmetry.
* Open: the first flop of each arm sits on the loaded stage and reads about 1 LSB lower than
* the line through the others (DNL 0.8 at fdc14->15 and fdc16->17, all corners); the offset
* loads belong on a stage of their own before stage 1.
*
* arm: latched while each input is low (kit dlxtn_1, as in arm_gate), so only whole pulses
* enter the chains; with arm low both entries stay low, no flop is clocked and fdc holds.
* Each input drives one latch gate and one NAND2 input; its head inverter feeds one slow and
* one fast chain (start: A slow, B fast; stop: A fast, B slow): equal loads on both inputs.
*
* Mismatch: stage inverters of 1.18/2.36 um keep about 1.5 ps sigma on a stage's slow-fast
* difference (four inverters), about 6 ps at stage 16 (half an LSB); narrower ones would put
* the outer thresholds' spread past half an LSB. The buffers' mismatch is not accumulated.
* Needs saff (analog/saff.spice) and the kit's sky130_fd_sc_hd__dlxtn_1.

* one fine-line load, switched in for good: fine_line's xw, xwp and xc
.subckt fine_tdc_load n vdd vss
xw n vdd c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine line's load switch xw: the same device, on
xwp n vss c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine line's xwp: with xw a transmission gate, the load follows both edges
xc vss c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine line's MOS capacitor xc
.ends

* slow stage: two inverters, a fine-line load on each node, and the flop's data buffers
.subckt fine_tdc_slow in mid out d db vdd vss
xi1_n mid in vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ 2.8x the fine line's 0.42 um: LSB about 0.8 fine step with a load a node; stage mismatch about 1.5 ps
xi1_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ twice the nfet, as the fine line: rise matched to the fall
xl1 mid vdd vss fine_tdc_load
xi2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ as xi1_n
xi2_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ as xi1_p
xl2 out vdd vss fine_tdc_load
* data buffers: the saff's input pair is a small capacitance until the flop is clocked and a
* large one after; on the chain it slowed the slow edge near each threshold (at ss_hot the
* threshold spacing was 21 ps where the stage difference was 17.5). d rises from mid, db falls
* from out.
xbd_n d mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: small load on the chain; its mismatch is not accumulated
xbd_p d mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise matched to the fall
xbdb_n db out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xbd_n
xbdb_p db out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xbd_p
* wire estimates
Cw_mid mid vss 1f $ wire estimate
Cw_out out vss 1f $ wire estimate
Cw_d d vss 0.5f $ wire estimate
Cw_db db vss 0.5f $ wire estimate
.ends

* fast stage: the slow stage without its loads. Its buffers match the slow stage's: ck, from the
* middle node, rises with out and clocks the flop; the other copies the slow stage's db buffer's
* load on out and drives nothing.
.subckt fine_tdc_fast in mid out ck vdd vss
xi1_n mid in vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ as the slow stage's: the chains differ only in the loads
xi1_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ as the slow stage's
xi2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ as xi1_n
xi2_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ as xi1_p
xbc_n ck mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock buffer, as the slow stage's d buffer: the saff clock's load stays off the chain
xbc_p ck mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xbd_p
xbx_n ckx out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy of the db buffer: out loaded as the slow stage's
xbx_p ckx out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xbx_n
* wire estimates
Cw_mid mid vss 1f $ wire estimate
Cw_out out vss 1f $ wire estimate
Cw_ck ck vss 0.5f $ wire estimate
.ends

.subckt fine_tdc start stop arm fdc0 fdc1 fdc2 fdc3 fdc4 fdc5 fdc6 fdc7 fdc8 fdc9 fdc10 fdc11 fdc12 fdc13 fdc14 fdc15
+ fdc16 fdc17 fdc18 fdc19 fdc20 fdc21 fdc22 fdc23 fdc24 fdc25 fdc26 fdc27 fdc28 fdc29 fdc30 fdc31 vdd vss

* entries: arm latched while the input is low, NAND2, head inverter into two chains
xlat_start arm start vss vss vdd vdd en_start sky130_fd_sc_hd__dlxtn_1 $ kit latch, transparent while start is low; off the timed path
xna_start na_start start na_start_m vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ timed input next to the output; the stack of two drives the head at fanout 2.5
xnb_start na_start_m en_start vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ held on while armed
xpa_start na_start start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores na well within a half period
xpb_start na_start en_start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds na high while disarmed; untimed, minimum
xh_start_n hs na_start vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two stage inputs with an edge like a stage's
xh_start_p hs na_start vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet
xlat_stop arm stop vss vss vdd vdd en_stop sky130_fd_sc_hd__dlxtn_1 $ kit latch, transparent while stop is low; off the timed path
xna_stop na_stop stop na_stop_m vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ timed input next to the output; the stack of two drives the head at fanout 2.5
xnb_stop na_stop_m en_stop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ held on while armed
xpa_stop na_stop stop vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores na well within a half period
xpb_stop na_stop en_stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds na high while disarmed; untimed, minimum
xh_stop_n hp na_stop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two stage inputs with an edge like a stage's
xh_stop_p hp na_stop vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet

* arm A: slow chain from start, fast chain from stop; slow stage 1 with seven more loads (the threshold offset)
xxa1 as_m1 vdd vss fine_tdc_load $ threshold offset
xxa2 as_m1 vdd vss fine_tdc_load $ threshold offset
xxa3 as_o1 vdd vss fine_tdc_load $ threshold offset
xxa4 as_o1 vdd vss fine_tdc_load $ threshold offset
xxa5 as_m1 vdd vss fine_tdc_load $ threshold offset
xxa6 as_m1 vdd vss fine_tdc_load $ threshold offset
xxa7 as_o1 vdd vss fine_tdc_load $ threshold offset
xas1 hs as_m1 as_o1 ad1 adb1 vdd vss fine_tdc_slow
xas2 as_o1 as_m2 as_o2 ad2 adb2 vdd vss fine_tdc_slow
xas3 as_o2 as_m3 as_o3 ad3 adb3 vdd vss fine_tdc_slow
xas4 as_o3 as_m4 as_o4 ad4 adb4 vdd vss fine_tdc_slow
xas5 as_o4 as_m5 as_o5 ad5 adb5 vdd vss fine_tdc_slow
xas6 as_o5 as_m6 as_o6 ad6 adb6 vdd vss fine_tdc_slow
xas7 as_o6 as_m7 as_o7 ad7 adb7 vdd vss fine_tdc_slow
xas8 as_o7 as_m8 as_o8 ad8 adb8 vdd vss fine_tdc_slow
xas9 as_o8 as_m9 as_o9 ad9 adb9 vdd vss fine_tdc_slow
xas10 as_o9 as_m10 as_o10 ad10 adb10 vdd vss fine_tdc_slow
xas11 as_o10 as_m11 as_o11 ad11 adb11 vdd vss fine_tdc_slow
xas12 as_o11 as_m12 as_o12 ad12 adb12 vdd vss fine_tdc_slow
xas13 as_o12 as_m13 as_o13 ad13 adb13 vdd vss fine_tdc_slow
xas14 as_o13 as_m14 as_o14 ad14 adb14 vdd vss fine_tdc_slow
xas15 as_o14 as_m15 as_o15 ad15 adb15 vdd vss fine_tdc_slow
xas16 as_o15 as_m16 as_o16 ad16 adb16 vdd vss fine_tdc_slow
xaf1 hp af_m1 af_o1 ack1 vdd vss fine_tdc_fast
xaf2 af_o1 af_m2 af_o2 ack2 vdd vss fine_tdc_fast
xaf3 af_o2 af_m3 af_o3 ack3 vdd vss fine_tdc_fast
xaf4 af_o3 af_m4 af_o4 ack4 vdd vss fine_tdc_fast
xaf5 af_o4 af_m5 af_o5 ack5 vdd vss fine_tdc_fast
xaf6 af_o5 af_m6 af_o6 ack6 vdd vss fine_tdc_fast
xaf7 af_o6 af_m7 af_o7 ack7 vdd vss fine_tdc_fast
xaf8 af_o7 af_m8 af_o8 ack8 vdd vss fine_tdc_fast
xaf9 af_o8 af_m9 af_o9 ack9 vdd vss fine_tdc_fast
xaf10 af_o9 af_m10 af_o10 ack10 vdd vss fine_tdc_fast
xaf11 af_o10 af_m11 af_o11 ack11 vdd vss fine_tdc_fast
xaf12 af_o11 af_m12 af_o12 ack12 vdd vss fine_tdc_fast
xaf13 af_o12 af_m13 af_o13 ack13 vdd vss fine_tdc_fast
xaf14 af_o13 af_m14 af_o14 ack14 vdd vss fine_tdc_fast
xaf15 af_o14 af_m15 af_o15 ack15 vdd vss fine_tdc_fast
xaf16 af_o15 af_m16 af_o16 ack16 vdd vss fine_tdc_fast

xend_as_n as_e as_o16 vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ a next stage's input: stage 16 of the slow chain loaded as the others
xend_as_p as_e as_o16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ as xend_as_n
xend_af_n af_e af_o16 vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ a next stage's input: stage 16 of the fast chain loaded as the others
xend_af_p af_e af_o16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ as xend_af_n
* arm A flops: clock = fast stage output, d = slow stage output, db = its middle node
xqa0 ack1 ad1 adb1 fdc16 aqb0 vdd vss saff
xqa1 ack2 ad2 adb2 fdc17 aqb1 vdd vss saff
xqa2 ack3 ad3 adb3 fdc18 aqb2 vdd vss saff
xqa3 ack4 ad4 adb4 fdc19 aqb3 vdd vss saff
xqa4 ack5 ad5 adb5 fdc20 aqb4 vdd vss saff
xqa5 ack6 ad6 adb6 fdc21 aqb5 vdd vss saff
xqa6 ack7 ad7 adb7 fdc22 aqb6 vdd vss saff
xqa7 ack8 ad8 adb8 fdc23 aqb7 vdd vss saff
xqa8 ack9 ad9 adb9 fdc24 aqb8 vdd vss saff
xqa9 ack10 ad10 adb10 fdc25 aqb9 vdd vss saff
xqa10 ack11 ad11 adb11 fdc26 aqb10 vdd vss saff
xqa11 ack12 ad12 adb12 fdc27 aqb11 vdd vss saff
xqa12 ack13 ad13 adb13 fdc28 aqb12 vdd vss saff
xqa13 ack14 ad14 adb14 fdc29 aqb13 vdd vss saff
xqa14 ack15 ad15 adb15 fdc30 aqb14 vdd vss saff
xqa15 ack16 ad16 adb16 fdc31 aqb15 vdd vss saff

* arm B: slow chain from stop, fast chain from start; slow stage 1 with seven more loads (the threshold offset)
xxb1 bs_m1 vdd vss fine_tdc_load $ threshold offset
xxb2 bs_m1 vdd vss fine_tdc_load $ threshold offset
xxb3 bs_o1 vdd vss fine_tdc_load $ threshold offset
xxb4 bs_o1 vdd vss fine_tdc_load $ threshold offset
xxb5 bs_m1 vdd vss fine_tdc_load $ threshold offset
xxb6 bs_m1 vdd vss fine_tdc_load $ threshold offset
xxb7 bs_o1 vdd vss fine_tdc_load $ threshold offset
xbs1 hp bs_m1 bs_o1 bd1 bdb1 vdd vss fine_tdc_slow
xbs2 bs_o1 bs_m2 bs_o2 bd2 bdb2 vdd vss fine_tdc_slow
xbs3 bs_o2 bs_m3 bs_o3 bd3 bdb3 vdd vss fine_tdc_slow
xbs4 bs_o3 bs_m4 bs_o4 bd4 bdb4 vdd vss fine_tdc_slow
xbs5 bs_o4 bs_m5 bs_o5 bd5 bdb5 vdd vss fine_tdc_slow
xbs6 bs_o5 bs_m6 bs_o6 bd6 bdb6 vdd vss fine_tdc_slow
xbs7 bs_o6 bs_m7 bs_o7 bd7 bdb7 vdd vss fine_tdc_slow
xbs8 bs_o7 bs_m8 bs_o8 bd8 bdb8 vdd vss fine_tdc_slow
xbs9 bs_o8 bs_m9 bs_o9 bd9 bdb9 vdd vss fine_tdc_slow
xbs10 bs_o9 bs_m10 bs_o10 bd10 bdb10 vdd vss fine_tdc_slow
xbs11 bs_o10 bs_m11 bs_o11 bd11 bdb11 vdd vss fine_tdc_slow
xbs12 bs_o11 bs_m12 bs_o12 bd12 bdb12 vdd vss fine_tdc_slow
xbs13 bs_o12 bs_m13 bs_o13 bd13 bdb13 vdd vss fine_tdc_slow
xbs14 bs_o13 bs_m14 bs_o14 bd14 bdb14 vdd vss fine_tdc_slow
xbs15 bs_o14 bs_m15 bs_o15 bd15 bdb15 vdd vss fine_tdc_slow
xbs16 bs_o15 bs_m16 bs_o16 bd16 bdb16 vdd vss fine_tdc_slow
xbf1 hs bf_m1 bf_o1 bck1 vdd vss fine_tdc_fast
xbf2 bf_o1 bf_m2 bf_o2 bck2 vdd vss fine_tdc_fast
xbf3 bf_o2 bf_m3 bf_o3 bck3 vdd vss fine_tdc_fast
xbf4 bf_o3 bf_m4 bf_o4 bck4 vdd vss fine_tdc_fast
xbf5 bf_o4 bf_m5 bf_o5 bck5 vdd vss fine_tdc_fast
xbf6 bf_o5 bf_m6 bf_o6 bck6 vdd vss fine_tdc_fast
xbf7 bf_o6 bf_m7 bf_o7 bck7 vdd vss fine_tdc_fast
xbf8 bf_o7 bf_m8 bf_o8 bck8 vdd vss fine_tdc_fast
xbf9 bf_o8 bf_m9 bf_o9 bck9 vdd vss fine_tdc_fast
xbf10 bf_o9 bf_m10 bf_o10 bck10 vdd vss fine_tdc_fast
xbf11 bf_o10 bf_m11 bf_o11 bck11 vdd vss fine_tdc_fast
xbf12 bf_o11 bf_m12 bf_o12 bck12 vdd vss fine_tdc_fast
xbf13 bf_o12 bf_m13 bf_o13 bck13 vdd vss fine_tdc_fast
xbf14 bf_o13 bf_m14 bf_o14 bck14 vdd vss fine_tdc_fast
xbf15 bf_o14 bf_m15 bf_o15 bck15 vdd vss fine_tdc_fast
xbf16 bf_o15 bf_m16 bf_o16 bck16 vdd vss fine_tdc_fast

xend_bs_n bs_e bs_o16 vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ a next stage's input: stage 16 of the slow chain loaded as the others
xend_bs_p bs_e bs_o16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ as xend_bs_n
xend_bf_n bf_e bf_o16 vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ a next stage's input: stage 16 of the fast chain loaded as the others
xend_bf_p bf_e bf_o16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ as xend_bf_n
* arm B flops: clock = fast stage output, d = slow stage output, db = its middle node
xqb0 bck1 bd1 bdb1 bq0 fdc15 vdd vss saff
xqb1 bck2 bd2 bdb2 bq1 fdc14 vdd vss saff
xqb2 bck3 bd3 bdb3 bq2 fdc13 vdd vss saff
xqb3 bck4 bd4 bdb4 bq3 fdc12 vdd vss saff
xqb4 bck5 bd5 bdb5 bq4 fdc11 vdd vss saff
xqb5 bck6 bd6 bdb6 bq5 fdc10 vdd vss saff
xqb6 bck7 bd7 bdb7 bq6 fdc9 vdd vss saff
xqb7 bck8 bd8 bdb8 bq7 fdc8 vdd vss saff
xqb8 bck9 bd9 bdb9 bq8 fdc7 vdd vss saff
xqb9 bck10 bd10 bdb10 bq9 fdc6 vdd vss saff
xqb10 bck11 bd11 bdb11 bq10 fdc5 vdd vss saff
xqb11 bck12 bd12 bdb12 bq11 fdc4 vdd vss saff
xqb12 bck13 bd13 bdb13 bq12 fdc3 vdd vss saff
xqb13 bck14 bd14 bdb14 bq13 fdc2 vdd vss saff
xqb14 bck15 bd15 bdb15 bq14 fdc1 vdd vss saff
xqb15 bck16 bd16 bdb16 bq15 fdc0 vdd vss saff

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
