* saff
* StrongARM latch, precharged while clk is low, decides on clk rising;
* NAND SR latch holds q through precharge. q = 1 when d > db at clk rising.
* Caller: d is the signal, db a DC level at the driver's switching threshold
* (shared self-biased inverter, decoupled) or d's complement; d edges <= 30 ps.
.subckt saff clk d db q qb vdd vss
* tail and input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp clock turn-on, holds clock-side spread low
xinl xl d tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Pelgrom: 0.45 um2 for 0.6 ps sigma at 30 ps edges
xinr xr db tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xinl
* always-on bridge between the pair's drains (as in Montanaro's latch): when the data
* turns during evaluation, the latch still regenerates instead of hanging half-way
xbridge xl vdd xr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: small loss of gain
* cross-coupled latch
xnl ol or xl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration; referred offset divided by pair gain
xnr or ol xr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xnl
xpl ol or vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, restores the high side
xpr or ol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xpl
* precharge
xpcol ol clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge within half a period at 800 MHz
xpcor or clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xpcol
xpcxl xl clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the pair drains, no memory of the last decision
xpcxr xr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xpcxl
* NAND SR latch: ol low sets q, or low resets q
xsp1 q ol vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on the latch node
xsp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsn1 q ol sq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, series pair
xsn2 sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, series pair
xrp1 qb or vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xsp1
xrp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xrn1 qb or rq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xsn1
xrn2 rq q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, series pair
* wire estimates
Cw_tail tail vss 0.5f $ wire estimate
Cw_xl xl vss 0.5f $ wire estimate
Cw_xr xr vss 0.5f $ wire estimate
Cw_ol ol vss 1f $ wire estimate
Cw_or or vss 1f $ wire estimate
Cw_sq sq vss 0.5f $ wire estimate
Cw_rq rq vss 0.5f $ wire estimate
.ends
