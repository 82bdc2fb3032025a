* inv_mux: glitch-free a / not a / off clock mux
.subckt inv_mux a inv off y vdd vss
* phase splitter: two stages each way; a cross-coupled aligner was tried and
* made the rise/fall split worse, so each path is trimmed on its own
Xs1n a1 a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ first true-path inverter
Xs1p a1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ first true-path inverter
Xs2n at a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives nand, flop clock, aligner: about 6 fF
Xs2p at a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for equal edges
Xtgn a2 vdd a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on pass gate stands for the first inverter; n small, p wide: trimmed for equal rise delay at 3 corners
Xtgp a2 vss a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ p half of the pass gate, trimmed
Xs3n ab a2 vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ n-heavy trim: ab falls as fast as at falls
Xs3p ab a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7 $ trimmed with the n device
* requests with break-before-make: a leg may ask only while the other is off
Xinn invb inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, control path
Xinp invb inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
* req_a = nor(inv, off, en_b)
Xrap1 ra_p1 inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
Xrap2 ra_p2 off ra_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xrap3 req_a en_b ra_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xran1 req_a inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xran2 req_a off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xran3 req_a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Cw_ra_p1 ra_p1 vss 0.5f $ wire estimate
Cw_ra_p2 ra_p2 vss 0.5f $ wire estimate
Cw_req_a req_a vss 0.5f $ wire estimate
* req_b = nor(invb, off, en_a)
Xrbp1 rb_p1 invb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
Xrbp2 rb_p2 off rb_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xrbp3 req_b en_a rb_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xrbn1 req_b invb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrbn2 req_b off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrbn3 req_b en_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Cw_rb_p1 rb_p1 vss 0.5f $ wire estimate
Cw_rb_p2 rb_p2 vss 0.5f $ wire estimate
Cw_req_b req_b vss 0.5f $ wire estimate
* leg fa: local clock inverse for both flops
Xfacn fa_ckb ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock inverse, minimum
Xfacp fa_ckb ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Cw_fa_ckb fa_ckb vss 1f $ wire estimate
* synchroniser flop fa1: takes the asynchronous request
Xfa1mtn fa1_m fa_ckb req_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate, open while clock low
Xfa1mtp fa1_m ab req_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate
Xfa1m1n fa1_mb fa1_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter, minimum
Xfa1m1p fa1_mb fa1_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xfa1m2n fa1_mf fa1_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, minimum
Xfa1m2p fa1_mf fa1_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, minimum
Xfa1mfn fa1_m ab fa1_mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback closes while clock high; regenerates a metastable master
Xfa1mfp fa1_m fa_ckb fa1_mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
Xfa1stn fa1_s ab fa1_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate, open while clock high
Xfa1stp fa1_s fa_ckb fa1_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate
Xfa1s1n fa_sync fa1_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the next master and feedback, about 2 fF
Xfa1s1p fa_sync fa1_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xfa1s2n fa1_sf fa_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, minimum
Xfa1s2p fa1_sf fa_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, minimum
Xfa1sfn fa1_s fa_ckb fa1_sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate closes while clock low
Xfa1sfp fa1_s ab fa1_sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
Cw_fa1_m fa1_m vss 0.5f $ wire estimate
Cw_fa1_mb fa1_mb vss 0.5f $ wire estimate
Cw_fa1_mf fa1_mf vss 0.5f $ wire estimate
Cw_fa1_s fa1_s vss 0.5f $ wire estimate
Cw_fa1_sf fa1_sf vss 0.5f $ wire estimate
Cw_fa_sync fa_sync vss 0.5f $ wire estimate
* enable flop fa2: changes only while its leg's clock is low
Xfa2mtn fa2_m fa_ckb fa_sync vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate, open while clock low
Xfa2mtp fa2_m ab fa_sync vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate
Xfa2m1n fa2_mb fa2_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter, minimum
Xfa2m1p fa2_mb fa2_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xfa2m2n fa2_mf fa2_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, minimum
Xfa2m2p fa2_mf fa2_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, minimum
Xfa2mfn fa2_m ab fa2_mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback closes while clock high; regenerates a metastable master
Xfa2mfp fa2_m fa_ckb fa2_mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
Xfa2stn fa2_s ab fa2_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate, open while clock high
Xfa2stp fa2_s fa_ckb fa2_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate
Xfa2s1n en_a fa2_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives nand, nor3, feedback: about 4 fF
Xfa2s1p en_a fa2_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xfa2s2n fa2_sf en_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, minimum
Xfa2s2p fa2_sf en_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, minimum
Xfa2sfn fa2_s fa_ckb fa2_sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate closes while clock low
Xfa2sfp fa2_s ab fa2_sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
Cw_fa2_m fa2_m vss 0.5f $ wire estimate
Cw_fa2_mb fa2_mb vss 0.5f $ wire estimate
Cw_fa2_mf fa2_mf vss 0.5f $ wire estimate
Cw_fa2_s fa2_s vss 0.5f $ wire estimate
Cw_fa2_sf fa2_sf vss 0.5f $ wire estimate
* leg fb: local clock inverse for both flops
Xfbcn fb_ckb at vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock inverse, minimum
Xfbcp fb_ckb at vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Cw_fb_ckb fb_ckb vss 1f $ wire estimate
* synchroniser flop fb1: takes the asynchronous request
Xfb1mtn fb1_m fb_ckb req_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate, open while clock low
Xfb1mtp fb1_m at req_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate
Xfb1m1n fb1_mb fb1_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter, minimum
Xfb1m1p fb1_mb fb1_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xfb1m2n fb1_mf fb1_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, minimum
Xfb1m2p fb1_mf fb1_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, minimum
Xfb1mfn fb1_m at fb1_mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback closes while clock high; regenerates a metastable master
Xfb1mfp fb1_m fb_ckb fb1_mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
Xfb1stn fb1_s at fb1_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate, open while clock high
Xfb1stp fb1_s fb_ckb fb1_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate
Xfb1s1n fb_sync fb1_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the next master and feedback, about 2 fF
Xfb1s1p fb_sync fb1_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xfb1s2n fb1_sf fb_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, minimum
Xfb1s2p fb1_sf fb_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, minimum
Xfb1sfn fb1_s fb_ckb fb1_sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate closes while clock low
Xfb1sfp fb1_s at fb1_sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
Cw_fb1_m fb1_m vss 0.5f $ wire estimate
Cw_fb1_mb fb1_mb vss 0.5f $ wire estimate
Cw_fb1_mf fb1_mf vss 0.5f $ wire estimate
Cw_fb1_s fb1_s vss 0.5f $ wire estimate
Cw_fb1_sf fb1_sf vss 0.5f $ wire estimate
Cw_fb_sync fb_sync vss 0.5f $ wire estimate
* enable flop fb2: changes only while its leg's clock is low
Xfb2mtn fb2_m fb_ckb fb_sync vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate, open while clock low
Xfb2mtp fb2_m at fb_sync vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate
Xfb2m1n fb2_mb fb2_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter, minimum
Xfb2m1p fb2_mb fb2_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xfb2m2n fb2_mf fb2_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, minimum
Xfb2m2p fb2_mf fb2_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, minimum
Xfb2mfn fb2_m at fb2_mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback closes while clock high; regenerates a metastable master
Xfb2mfp fb2_m fb_ckb fb2_mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
Xfb2stn fb2_s at fb2_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate, open while clock high
Xfb2stp fb2_s fb_ckb fb2_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate
Xfb2s1n en_b fb2_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives nand, nor3, feedback: about 4 fF
Xfb2s1p en_b fb2_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
Xfb2s2n fb2_sf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, minimum
Xfb2s2p fb2_sf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, minimum
Xfb2sfn fb2_s fb_ckb fb2_sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate closes while clock low
Xfb2sfp fb2_s at fb2_sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
Cw_fb2_m fb2_m vss 0.5f $ wire estimate
Cw_fb2_mb fb2_mb vss 0.5f $ wire estimate
Cw_fb2_mf fb2_mf vss 0.5f $ wire estimate
Cw_fb2_s fb2_s vss 0.5f $ wire estimate
Cw_fb2_sf fb2_sf vss 0.5f $ wire estimate
* leg gates: the clock on the top nfet, next to the output, in both legs
Xgan1 na at ga_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, sized for about 40 ps into the output nand
Xgan2 ga_s en_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ enable, static during the clock's high phase
Xgap1 na at vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ equal edges with the stack
Xgap2 na en_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, only holds the output high
Cw_ga_s ga_s vss 0.5f $ wire estimate
Xgbn1 nb ab gb_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, sized for about 40 ps into the output nand
Xgbn2 gb_s en_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ enable, static during the clock's high phase
Xgbp1 nb ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ equal edges with the stack
Xgbp2 nb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, only holds the output high
Cw_gb_s gb_s vss 0.5f $ wire estimate
* output nand, both stack orders in parallel so y falls alike from either leg
Xon1 y na o_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of the balanced stack
Xon2 o_s1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of the balanced stack
Xon3 y nb o_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror order
Xon4 o_s2 na vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror order
Xop1 y na vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ out_buf input about 5 fF
Xop2 y nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same for the other leg
Cw_a1 a1 vss 0.5f $ wire estimate
Cw_a2 a2 vss 0.5f $ wire estimate
Cw_at at vss 1f $ wire estimate
Cw_ab ab vss 1f $ wire estimate
Cw_invb invb vss 0.5f $ wire estimate
Cw_en_a en_a vss 1f $ wire estimate
Cw_en_b en_b vss 1f $ wire estimate
Cw_na na vss 0.5f $ wire estimate
Cw_nb nb vss 0.5f $ wire estimate
Cw_o_s1 o_s1 vss 0.5f $ wire estimate
Cw_o_s2 o_s2 vss 0.5f $ wire estimate
.ends
