* okaskew tracking path
.subckt okaskew_track clk_in clk_fb clk_out clk_ctl ref ref_in fbr fb_seen fe fl ce cl
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15
+ inv off tdc fb_clr fhold vdd vss

* receivers
xrx_in clk_in ref_in vdd vss rx
xrx_fb clk_fb fb_in vdd vss rx

* REF and FBR: arm gates held open. The snapshot's armed gate on ref_in (in okaskew_tdc) is
* the third copy; its twin here loads fb_in alike (R8, R16)
xref_gate ref_in vdd ref vdd vss arm_gate
xfbr_gate fb_in vdd fbr vdd vss arm_gate
xsnap_twin fb_in vss snap_twin vdd vss arm_gate

* delay path
xline ref cout fbr ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 tdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 mark vdd vss coarse_line
xfine cout fout ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 fhold mark vdd vss fine_line
xmux fout inv off mux_y vdd vss inv_mux
xout mux_y clk_out vdd vss out_buf

* controller clock and phase detector
xdiv ref clk_ctl strobe vdd vss div8
xpd ref fbr strobe fe fl ce cl vdd vss window_pd

* first feedback edge
xfbclr fb_clr vss vss vdd vdd fb_clr_n sky130_fd_sc_hd__inv_1
xfbseen fbr vdd fb_clr_n vss vss vdd vdd fb_seen sky130_fd_sc_hd__dfrtp_1

* REF and FBR loads. REF: line input, divider, detector, fine TDC stop. FBR: the line's TDC-mode
* entry, detector, fine TDC start, fb_seen flop, and a trim for REF's divider and retiming gates
* (estimate). Neither is padded to the snapshot clock's load: two 200 fF pads cost about 1.1 mW at
* 800 MHz, and the snapshot's later edge only shifts the coarse reading, which the residue corrects.
Cw_ref ref vss 10f $ wire estimate, REF spans line, divider, detector and fine TDC
Cw_fbr fbr vss 10f $ wire estimate, routed as REF
Ctrim_fbr fbr vss 4f $ estimate: REF's divider input and the cell 0 retiming gates over the fb_seen clock
Cw_ref_in ref_in vss 4f $ wire estimate, to the snapshot's gate
Cw_fb_in fb_in vss 4f $ wire estimate, routed as ref_in
* CLK_FB arrives from a tree leaf with 70 to 120 ps 20-80 % edges, CLK_IN from a 50 ohm source
* with 31 ps edges, and rx passes a slow edge later (15.0 ps at tt for a 200 ps ramp, rxpair bench).
* This trim on ref_in delays REF alike for the bench tree's clkbuf_4 leaf at tt, so the detector
* nulls the pins there: the pair differs by 0.09 / 5.29 / -2.31 ps at tt / ss_hot / ff_cold
* (rxpair bench; doc/failures.md).
xtrim_ref_in ref_in vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 $ about 15 fF: sets REF's delay through rx to FBR's for the leaf's edge at tt
Cw_snap_twin snap_twin vss 5f $ wire estimate, as the snapshot's gate output before its spine
Cw_cout cout vss 1f $ wire estimate
Cw_mark mark vss 1f $ wire estimate, routed beside cout
Cw_fout fout vss 1f $ wire estimate
Cw_mux_y mux_y vss 1f $ wire estimate
Cw_strobe strobe vss 3f $ wire estimate
.ends
