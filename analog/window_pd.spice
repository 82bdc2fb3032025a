* window_pd
* Symmetric window phase detector. Flop A, clocked by fb, samples ref delayed
* by df; flop B, clocked by ref, samples fb through the identical path. A flop
* decides one aperture a after its clock, so with skew s = t_fb - t_ref:
* A = 1 iff s > df - a and B = 1 iff s < a - df. fl = A, fe = not B (B's qb):
* the fine window is 2(a - df) wide and centred at zero by construction.
* df: the data edge passes a clocked replica of the saff front (about one
* aperture, tracking a over corners) and the fine clock passes a loaded stage,
* so a - df is that stage's delay less the replica's excess over a.
* Flops C and D sample the short data path (dc near 0) with a coarse clock
* slowed by 10 fF on its first stage: coarse window 204 / 284 / 145 ps at
* tt / ss_hot / ff_cold (pd bench, nominal), 1.3 to 1.8 coarse steps of the
* loop deck. 2a alone (115 / 130 / 85 ps) was under a coarse step, and the loop
* stepped CCODE back and forth when the error fell between half the window and
* a step less it.
* Each pin clocks its own flops through a strobe latch (transparent while
* that pin is low) and an AND gate; the two sides are mirror images.
* The fine data is a pulse: it rises with the replica's decision and ends when
* the pin, delayed by about 0.4 T at 800 MHz, cuts the replica's output stage.
* It no longer waits for the replica's precharge (A7), and with CLK_FB near
* half a period from REF both flops find the other's data low, the pattern
* (fe, fl) = (1, 0) that the controller takes as a false lock (R3, A6).
.subckt window_pd ref fb strobe fe fl ce cl vdd vss
* side f: fb clocks flops A (fl) and C (cl), sends fb data to the ref side
* pin receivers: clock and data
xfcin_p fn fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock input, same on both pins
xfcin_n fn fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock input, same on both pins
xfdin_p fdn fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ data input, same on both pins
xfdin_n fdn fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data input, same on both pins
* strobe latch, transparent while the pin is low; x = not enable
xfi_p ft fn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock
xfi_n ft fn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock
xfl1 fx1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ flips well inside a 490 ps low phase at ss_hot
xfl2 fx ft fx1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ open while the pin is low
xfl3 fx fn fx3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open while the pin is low
xfl4 fx3 strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flips well inside a 490 ps low phase at ss_hot
xfe_p fen fx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper forward, minimum
xfe_n fen fx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper forward, minimum
xfk1 fk1 fen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper back, minimum
xfk2 fx fn fk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds while the pin is high
xfk3 fx ft fk3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds while the pin is high
xfk4 fk3 fen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper back, minimum
* gate: fg = pin and enable (NOR of fn, fx); fx moves only while fn holds fg low
xfg1 fg1 fx vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, rising edge is the timed one
xfg2 fg fn fg1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, rising edge is the timed one
xfg3 fg fn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ falling edge untimed, minimum
xfg4 fg fx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low while disabled
* coarse clock driver
xfca_p fcm fg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the fine clock's first stage
xfca_n fcm fg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the fine clock's first stage
xfcb_p fclk fcm vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ edge <= 30 ps on a saff clock
xfcb_n fclk fcm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ edge <= 30 ps on a saff clock
* coarse data: dc near zero, same depth as the clock path
xfdca_p fdc1 fdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the gate's delay
xfdca_n fdc1 fdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the gate's delay
xfdcb_p fdcm fdc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives inverter and pass gate
xfdcb_n fdcm fdc1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives inverter and pass gate
xfdcd_p fdcd fdcm vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ d: edge <= 30 ps at the saff input
xfdcd_n fdcd fdcm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ d: edge <= 30 ps at the saff input
xfdctn fdcm vdd fdcdb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ db: pass gate, crosses with d
xfdctp fdcm vss fdcdb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ db: pass gate, crosses with d
* fine data: replica of the saff front, d held high
xfdfa_p fdfc fdn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clocks the replica as a saff clock
xfdfa_n fdfc fdn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clocks the replica as a saff clock
xfptail fpt fdfc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as saff xtail
xfpinl fpxl vdd fpt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as saff xinl, d held high
xfpinr fpxr vss fpt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as saff xinr, db held low
xfpbridge fpxl vdd fpxr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as saff xbridge
xfpnl fpol fpor fpxl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as saff xnl
xfpnr fpor fpol fpxr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as saff xnr
xfppl fpol fpor vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as saff xpl
xfppr fpor fpol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as saff xpr
xfppcol fpol fdfc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ol precharge, ol also drives the threshold inverter
xfppcor fpor fdfc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to pcol
xfppcxl fpxl fdfc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as saff precharge
xfppcxr fpxr fdfc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as saff precharge
xfps_p fpu fpol fpus vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ high threshold: u rises as ol starts to fall
xfps_n fpu fpol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold: u rises as ol starts to fall
* data pulse end: fstop is the pin delayed by about 0.4 T at 800 MHz; it cuts u's pull-up and
* pulls u low, so the data pulse ends before the other pin's half-period edge (A6) and does
* not wait for the replica's slow precharge (A7)
xfps_s fpus fstop vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 $ series with ps_p, twice its width: little delay on u's rise
xfps_k fpu fstop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ends the pulse within about 0.1 ns at ss_hot
xfsn_p fsn fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ own pin input: the long-channel gates stay off the data path
xfsn_n fsn fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ own pin input, minimum
xfst1_p fst1 fsn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.45: about 0.13 ns a stage at tt
xfst1_n fst1 fsn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.45: about 0.13 ns a stage at tt
xfst2_p fst2 fst1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.45
xfst2_n fst2 fst1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.45
xfst3_p fstop fst2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives ps_s and ps_k, about 8 fF
xfst3_n fstop fst2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives ps_s and ps_k, about 8 fF
xfporl_p fporn fpor vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ or loaded as ol, keeps the pair symmetric
xfporl_n fporn fpor vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ or loaded as ol, keeps the pair symmetric
xfdftn fpu vdd fdfd vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ d: pass gate, crosses with the inverter
xfdftp fpu vss fdfd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ d: pass gate, crosses with the inverter
xfdfdb_p fdfdb fpu vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ db: edge <= 30 ps at the saff input
xfdfdb_n fdfdb fpu vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ db: edge <= 30 ps at the saff input
* fine clock: loaded stage sets the fine window
xffc0_p ffc0 fg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fine clock delay, sets the window
xffc0_n ffc0 fg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fine clock delay, sets the window
xffc0l0_p ffc0ld0 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l0_n ffc0ld0 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l1_p ffc0ld1 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l1_n ffc0ld1 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l2_p ffc0ld2 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l2_n ffc0ld2 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l3_p ffc0ld3 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l3_n ffc0ld3 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l4_p ffc0ld4 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l4_n ffc0ld4 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l5_p ffc0ld5 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l5_n ffc0ld5 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l6_p ffc0ld6 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l6_n ffc0ld6 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l7_p ffc0ld7 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l7_n ffc0ld7 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l8_p ffc0ld8 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l8_n ffc0ld8 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l9_p ffc0ld9 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l9_n ffc0ld9 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l10_p ffc0ld10 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l10_n ffc0ld10 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l11_p ffc0ld11 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l11_n ffc0ld11 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l12_p ffc0ld12 ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffc0l12_n ffc0ld12 ffc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xffcb_p ffclk ffc0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ edge <= 30 ps on a saff clock
xffcb_n ffclk ffc0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ edge <= 30 ps on a saff clock
* side r: ref clocks flops B (fe) and D (ce), sends ref data to the fb side
* pin receivers: clock and data
xrcin_p rn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock input, same on both pins
xrcin_n rn ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock input, same on both pins
xrdin_p rdn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ data input, same on both pins
xrdin_n rdn ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data input, same on both pins
* strobe latch, transparent while the pin is low; x = not enable
xri_p rt rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock
xri_n rt rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock
xrl1 rx1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ flips well inside a 490 ps low phase at ss_hot
xrl2 rx rt rx1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ open while the pin is low
xrl3 rx rn rx3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open while the pin is low
xrl4 rx3 strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flips well inside a 490 ps low phase at ss_hot
xre_p ren rx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper forward, minimum
xre_n ren rx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper forward, minimum
xrk1 rk1 ren vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper back, minimum
xrk2 rx rn rk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds while the pin is high
xrk3 rx rt rk3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds while the pin is high
xrk4 rk3 ren vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper back, minimum
* gate: rg = pin and enable (NOR of rn, rx); rx moves only while rn holds rg low
xrg1 rg1 rx vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, rising edge is the timed one
xrg2 rg rn rg1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, rising edge is the timed one
xrg3 rg rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ falling edge untimed, minimum
xrg4 rg rx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low while disabled
* coarse clock driver
xrca_p rcm rg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the fine clock's first stage
xrca_n rcm rg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the fine clock's first stage
xrcb_p rclk rcm vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ edge <= 30 ps on a saff clock
xrcb_n rclk rcm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ edge <= 30 ps on a saff clock
* coarse data: dc near zero, same depth as the clock path
xrdca_p rdc1 rdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the gate's delay
xrdca_n rdc1 rdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the gate's delay
xrdcb_p rdcm rdc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives inverter and pass gate
xrdcb_n rdcm rdc1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives inverter and pass gate
xrdcd_p rdcd rdcm vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ d: edge <= 30 ps at the saff input
xrdcd_n rdcd rdcm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ d: edge <= 30 ps at the saff input
xrdctn rdcm vdd rdcdb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ db: pass gate, crosses with d
xrdctp rdcm vss rdcdb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ db: pass gate, crosses with d
* fine data: replica of the saff front, d held high
xrdfa_p rdfc rdn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clocks the replica as a saff clock
xrdfa_n rdfc rdn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clocks the replica as a saff clock
xrptail rpt rdfc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as saff xtail
xrpinl rpxl vdd rpt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as saff xinl, d held high
xrpinr rpxr vss rpt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as saff xinr, db held low
xrpbridge rpxl vdd rpxr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as saff xbridge
xrpnl rpol rpor rpxl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as saff xnl
xrpnr rpor rpol rpxr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as saff xnr
xrppl rpol rpor vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as saff xpl
xrppr rpor rpol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as saff xpr
xrppcol rpol rdfc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ol precharge, ol also drives the threshold inverter
xrppcor rpor rdfc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to pcol
xrppcxl rpxl rdfc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as saff precharge
xrppcxr rpxr rdfc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as saff precharge
xrps_p rpu rpol rpus vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ high threshold: u rises as ol starts to fall
xrps_n rpu rpol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold: u rises as ol starts to fall
* data pulse end: rstop is the pin delayed by about 0.4 T at 800 MHz; it cuts u's pull-up and
* pulls u low, so the data pulse ends before the other pin's half-period edge (A6) and does
* not wait for the replica's slow precharge (A7)
xrps_s rpus rstop vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 $ series with ps_p, twice its width: little delay on u's rise
xrps_k rpu rstop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ends the pulse within about 0.1 ns at ss_hot
xrsn_p rsn ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ own pin input: the long-channel gates stay off the data path
xrsn_n rsn ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ own pin input, minimum
xrst1_p rst1 rsn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.45: about 0.13 ns a stage at tt
xrst1_n rst1 rsn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.45: about 0.13 ns a stage at tt
xrst2_p rst2 rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.45
xrst2_n rst2 rst1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.45
xrst3_p rstop rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives ps_s and ps_k, about 8 fF
xrst3_n rstop rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives ps_s and ps_k, about 8 fF
xrporl_p rporn rpor vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ or loaded as ol, keeps the pair symmetric
xrporl_n rporn rpor vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ or loaded as ol, keeps the pair symmetric
xrdftn rpu vdd rdfd vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ d: pass gate, crosses with the inverter
xrdftp rpu vss rdfd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ d: pass gate, crosses with the inverter
xrdfdb_p rdfdb rpu vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ db: edge <= 30 ps at the saff input
xrdfdb_n rdfdb rpu vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ db: edge <= 30 ps at the saff input
* fine clock: loaded stage sets the fine window
xrfc0_p rfc0 rg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fine clock delay, sets the window
xrfc0_n rfc0 rg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fine clock delay, sets the window
xrfc0l0_p rfc0ld0 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l0_n rfc0ld0 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l1_p rfc0ld1 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l1_n rfc0ld1 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l2_p rfc0ld2 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l2_n rfc0ld2 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l3_p rfc0ld3 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l3_n rfc0ld3 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l4_p rfc0ld4 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l4_n rfc0ld4 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l5_p rfc0ld5 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l5_n rfc0ld5 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l6_p rfc0ld6 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l6_n rfc0ld6 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l7_p rfc0ld7 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l7_n rfc0ld7 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l8_p rfc0ld8 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l8_n rfc0ld8 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l9_p rfc0ld9 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l9_n rfc0ld9 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l10_p rfc0ld10 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l10_n rfc0ld10 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l11_p rfc0ld11 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l11_n rfc0ld11 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l12_p rfc0ld12 rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfc0l12_n rfc0ld12 rfc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay load, gate as in the fine line
xrfcb_p rfclk rfc0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ edge <= 30 ps on a saff clock
xrfcb_n rfclk rfc0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ edge <= 30 ps on a saff clock
* flops: clk d db q qb
xsa ffclk rdfd rdfdb fl fla vdd vss saff $ A: fb samples ref after df
xsb rfclk fdfd fdfdb fb_late fe vdd vss saff $ B: ref samples fb after df; fe = not B
xsc fclk rdcd rdcdb cl clb vdd vss saff $ C: fb samples ref after dc
xsd rclk fdcd fdcdb fb_late_c ce vdd vss saff $ D: ref samples fb after dc; ce = not D
* wire estimates
Cw_fn fn vss 1f $ wire estimate
Cw_fdn fdn vss 1f $ wire estimate
Cw_ft ft vss 1f $ wire estimate
Cw_fx fx vss 1f $ wire estimate
Cw_fx1 fx1 vss 1f $ wire estimate
Cw_fx3 fx3 vss 1f $ wire estimate
Cw_fen fen vss 1f $ wire estimate
Cw_fk1 fk1 vss 1f $ wire estimate
Cw_fk3 fk3 vss 1f $ wire estimate
Cw_fg1 fg1 vss 1f $ wire estimate
Cw_fg fg vss 1f $ wire estimate
Cw_fcm fcm vss 1f $ wire estimate
xfcm_c fcm vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ about 10 fF: delays the coarse clock; widens the coarse window past a coarse step
Cw_fclk fclk vss 1f $ wire estimate
Cw_fdc1 fdc1 vss 1f $ wire estimate
Cw_fdcm fdcm vss 1f $ wire estimate
Cw_fdcd fdcd vss 1f $ wire estimate
Cw_fdcdb fdcdb vss 1f $ wire estimate
Cw_fdfc fdfc vss 1f $ wire estimate
Cw_fpt fpt vss 1f $ wire estimate
Cw_fpxl fpxl vss 1f $ wire estimate
Cw_fpxr fpxr vss 1f $ wire estimate
Cw_fpol fpol vss 1f $ wire estimate
Cw_fpor fpor vss 1f $ wire estimate
Cw_fpu fpu vss 1f $ wire estimate
Cw_fporn fporn vss 1f $ wire estimate
Cw_fdfd fdfd vss 1f $ wire estimate
Cw_fdfdb fdfdb vss 1f $ wire estimate
Cw_fpus fpus vss 1f $ wire estimate
Cw_fsn fsn vss 1f $ wire estimate
Cw_fst1 fst1 vss 1f $ wire estimate
Cw_fst2 fst2 vss 1f $ wire estimate
Cw_fstop fstop vss 1f $ wire estimate
Cw_ffc0 ffc0 vss 1f $ wire estimate
Cw_ffclk ffclk vss 1f $ wire estimate
Cw_rn rn vss 1f $ wire estimate
Cw_rdn rdn vss 1f $ wire estimate
Cw_rt rt vss 1f $ wire estimate
Cw_rx rx vss 1f $ wire estimate
Cw_rx1 rx1 vss 1f $ wire estimate
Cw_rx3 rx3 vss 1f $ wire estimate
Cw_ren ren vss 1f $ wire estimate
Cw_rk1 rk1 vss 1f $ wire estimate
Cw_rk3 rk3 vss 1f $ wire estimate
Cw_rg1 rg1 vss 1f $ wire estimate
Cw_rg rg vss 1f $ wire estimate
Cw_rcm rcm vss 1f $ wire estimate
xrcm_c rcm vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ about 10 fF: delays the coarse clock; widens the coarse window past a coarse step
Cw_rclk rclk vss 1f $ wire estimate
Cw_rdc1 rdc1 vss 1f $ wire estimate
Cw_rdcm rdcm vss 1f $ wire estimate
Cw_rdcd rdcd vss 1f $ wire estimate
Cw_rdcdb rdcdb vss 1f $ wire estimate
Cw_rdfc rdfc vss 1f $ wire estimate
Cw_rpt rpt vss 1f $ wire estimate
Cw_rpxl rpxl vss 1f $ wire estimate
Cw_rpxr rpxr vss 1f $ wire estimate
Cw_rpol rpol vss 1f $ wire estimate
Cw_rpor rpor vss 1f $ wire estimate
Cw_rpu rpu vss 1f $ wire estimate
Cw_rporn rporn vss 1f $ wire estimate
Cw_rdfd rdfd vss 1f $ wire estimate
Cw_rdfdb rdfdb vss 1f $ wire estimate
Cw_rpus rpus vss 1f $ wire estimate
Cw_rsn rsn vss 1f $ wire estimate
Cw_rst1 rst1 vss 1f $ wire estimate
Cw_rst2 rst2 vss 1f $ wire estimate
Cw_rstop rstop vss 1f $ wire estimate
Cw_rfc0 rfc0 vss 1f $ wire estimate
Cw_rfclk rfclk vss 1f $ wire estimate
Cw_fla fla vss 1f $ wire estimate
Cw_fb_late fb_late vss 1f $ wire estimate
Cw_clb clb vss 1f $ wire estimate
Cw_fb_late_c fb_late_c vss 1f $ wire estimate
.ends
