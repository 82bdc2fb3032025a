* fine tdc
* Vernier: start through slow stages, stop through fast stages, one saff a stage pair;
* fdc(i) = 1 when the start edge still leads the stop edge after i+1 stages.
* arm low holds the result: both entries are blocked, so no saff is clocked.
* Each chain node carries one fine-line load (nfet_01v8_lvt switch and pfet_01v8 gate capacitor,
* as in fine_line), on in the start chain and off in the stop chain: the LSB is the fine-line
* load scaled by the stage drive, so it tracks the fine step across corners.
.subckt fine_tdc start stop arm fdc0 fdc1 fdc2 fdc3 fdc4 fdc5 fdc6 fdc7 fdc8 fdc9 fdc10 fdc11 fdc12 fdc13 fdc14 fdc15 vdd vss

* start chain
xstart_gn0 sa1 start start_g_m1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ arm gate; stack doubled to match the stage inverters
xstart_gn1 start_g_m1 arm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ arm gate; stack doubled to match the stage inverters
xstart_gp0 sa1 start vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the stage pull-up
xstart_gp1 sa1 arm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the stage pull-up
xstart_s1n ss1 sa1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s1p ss1 sa1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa1 sa1 vdd c_sa1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa1 vdd c_sa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a2n sa2 ss1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a2p sa2 ss1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s2n ss2 sa2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s2p ss2 sa2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa2 sa2 vdd c_sa2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa2 vdd c_sa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a3n sa3 ss2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a3p sa3 ss2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s3n ss3 sa3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s3p ss3 sa3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa3 sa3 vdd c_sa3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa3 vdd c_sa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a4n sa4 ss3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a4p sa4 ss3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s4n ss4 sa4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s4p ss4 sa4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa4 sa4 vdd c_sa4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa4 vdd c_sa4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a5n sa5 ss4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a5p sa5 ss4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s5n ss5 sa5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s5p ss5 sa5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa5 sa5 vdd c_sa5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa5 vdd c_sa5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a6n sa6 ss5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a6p sa6 ss5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s6n ss6 sa6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s6p ss6 sa6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa6 sa6 vdd c_sa6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa6 vdd c_sa6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a7n sa7 ss6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a7p sa7 ss6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s7n ss7 sa7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s7p ss7 sa7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa7 sa7 vdd c_sa7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa7 vdd c_sa7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a8n sa8 ss7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a8p sa8 ss7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s8n ss8 sa8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s8p ss8 sa8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa8 sa8 vdd c_sa8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa8 vdd c_sa8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a9n sa9 ss8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a9p sa9 ss8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s9n ss9 sa9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s9p ss9 sa9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa9 sa9 vdd c_sa9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa9 vdd c_sa9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a10n sa10 ss9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a10p sa10 ss9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s10n ss10 sa10 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s10p ss10 sa10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa10 sa10 vdd c_sa10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa10 vdd c_sa10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a11n sa11 ss10 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a11p sa11 ss10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s11n ss11 sa11 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s11p ss11 sa11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa11 sa11 vdd c_sa11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa11 vdd c_sa11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a12n sa12 ss11 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a12p sa12 ss11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s12n ss12 sa12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s12p ss12 sa12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa12 sa12 vdd c_sa12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa12 vdd c_sa12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a13n sa13 ss12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a13p sa13 ss12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s13n ss13 sa13 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s13p ss13 sa13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa13 sa13 vdd c_sa13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa13 vdd c_sa13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a14n sa14 ss13 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a14p sa14 ss13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s14n ss14 sa14 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s14p ss14 sa14 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa14 sa14 vdd c_sa14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa14 vdd c_sa14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a15n sa15 ss14 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a15p sa15 ss14 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s15n ss15 sa15 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s15p ss15 sa15 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa15 sa15 vdd c_sa15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa15 vdd c_sa15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstart_a16n sa16 ss15 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstart_a16p sa16 ss15 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstart_s16n ss16 sa16 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstart_s16p ss16 sa16 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_sa16 sa16 vdd c_sa16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, on: the slow chain
xcm_sa16 vdd c_sa16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage

* stop chain
xstop_gn0 ta1 stop stop_g_m1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ arm gate; stack doubled to match the stage inverters
xstop_gn1 stop_g_m1 arm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ arm gate; stack doubled to match the stage inverters
xstop_gp0 ta1 stop vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the stage pull-up
xstop_gp1 ta1 arm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the stage pull-up
xstop_s1n ts1 ta1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s1p ts1 ta1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta1 ta1 vss c_ta1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta1 vdd c_ta1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a2n ta2 ts1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a2p ta2 ts1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s2n ts2 ta2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s2p ts2 ta2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta2 ta2 vss c_ta2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta2 vdd c_ta2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a3n ta3 ts2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a3p ta3 ts2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s3n ts3 ta3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s3p ts3 ta3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta3 ta3 vss c_ta3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta3 vdd c_ta3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a4n ta4 ts3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a4p ta4 ts3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s4n ts4 ta4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s4p ts4 ta4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta4 ta4 vss c_ta4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta4 vdd c_ta4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a5n ta5 ts4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a5p ta5 ts4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s5n ts5 ta5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s5p ts5 ta5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta5 ta5 vss c_ta5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta5 vdd c_ta5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a6n ta6 ts5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a6p ta6 ts5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s6n ts6 ta6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s6p ts6 ta6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta6 ta6 vss c_ta6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta6 vdd c_ta6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a7n ta7 ts6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a7p ta7 ts6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s7n ts7 ta7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s7p ts7 ta7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta7 ta7 vss c_ta7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta7 vdd c_ta7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a8n ta8 ts7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a8p ta8 ts7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s8n ts8 ta8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s8p ts8 ta8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta8 ta8 vss c_ta8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta8 vdd c_ta8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a9n ta9 ts8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a9p ta9 ts8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s9n ts9 ta9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s9p ts9 ta9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta9 ta9 vss c_ta9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta9 vdd c_ta9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a10n ta10 ts9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a10p ta10 ts9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s10n ts10 ta10 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s10p ts10 ta10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta10 ta10 vss c_ta10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta10 vdd c_ta10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a11n ta11 ts10 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a11p ta11 ts10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s11n ts11 ta11 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s11p ts11 ta11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta11 ta11 vss c_ta11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta11 vdd c_ta11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a12n ta12 ts11 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a12p ta12 ts11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s12n ts12 ta12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s12p ts12 ta12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta12 ta12 vss c_ta12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta12 vdd c_ta12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a13n ta13 ts12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a13p ta13 ts12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s13n ts13 ta13 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s13p ts13 ta13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta13 ta13 vss c_ta13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta13 vdd c_ta13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a14n ta14 ts13 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a14p ta14 ts13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s14n ts14 ta14 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s14p ts14 ta14 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta14 ta14 vss c_ta14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta14 vdd c_ta14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a15n ta15 ts14 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a15p ta15 ts14 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s15n ts15 ta15 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s15p ts15 ta15 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta15 ta15 vss c_ta15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta15 vdd c_ta15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage
xstop_a16n ta16 ts15 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: drive sets LSB = load/drive (0.75 fine step) and the stage mismatch
xstop_a16p ta16 ts15 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet: balanced edges
xstop_s16n ts16 ta16 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage: as the first inverter
xstop_s16p ts16 ta16 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges
xsw_ta16 ta16 vss c_ta16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load switch, off: same junctions as the slow chain
xcm_ta16 vdd c_ta16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine-line load capacitor; LSB = one load a stage

* comparators behind buffers: a saff's input capacitance changes when it is clocked,
* so the chains see only the buffers and their stage delays do not depend on the result
xbd1n d1 sa1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd1p d1 sa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb1n db1 ss1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb1p db1 ss1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc1n c1 ta1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc1p c1 ta1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff0 c1 d1 db1 fdc0 fdcb0 vdd vss saff
xbd2n d2 sa2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd2p d2 sa2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb2n db2 ss2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb2p db2 ss2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc2n c2 ta2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc2p c2 ta2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff1 c2 d2 db2 fdc1 fdcb1 vdd vss saff
xbd3n d3 sa3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd3p d3 sa3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb3n db3 ss3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb3p db3 ss3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc3n c3 ta3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc3p c3 ta3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff2 c3 d3 db3 fdc2 fdcb2 vdd vss saff
xbd4n d4 sa4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd4p d4 sa4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb4n db4 ss4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb4p db4 ss4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc4n c4 ta4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc4p c4 ta4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff3 c4 d4 db4 fdc3 fdcb3 vdd vss saff
xbd5n d5 sa5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd5p d5 sa5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb5n db5 ss5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb5p db5 ss5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc5n c5 ta5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc5p c5 ta5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff4 c5 d5 db5 fdc4 fdcb4 vdd vss saff
xbd6n d6 sa6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd6p d6 sa6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb6n db6 ss6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb6p db6 ss6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc6n c6 ta6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc6p c6 ta6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff5 c6 d6 db6 fdc5 fdcb5 vdd vss saff
xbd7n d7 sa7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd7p d7 sa7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb7n db7 ss7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb7p db7 ss7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc7n c7 ta7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc7p c7 ta7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff6 c7 d7 db7 fdc6 fdcb6 vdd vss saff
xbd8n d8 sa8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd8p d8 sa8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb8n db8 ss8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb8p db8 ss8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc8n c8 ta8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc8p c8 ta8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff7 c8 d8 db8 fdc7 fdcb7 vdd vss saff
xbd9n d9 sa9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd9p d9 sa9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb9n db9 ss9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb9p db9 ss9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc9n c9 ta9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc9p c9 ta9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff8 c9 d9 db9 fdc8 fdcb8 vdd vss saff
xbd10n d10 sa10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd10p d10 sa10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb10n db10 ss10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb10p db10 ss10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc10n c10 ta10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc10p c10 ta10 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff9 c10 d10 db10 fdc9 fdcb9 vdd vss saff
xbd11n d11 sa11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd11p d11 sa11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb11n db11 ss11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb11p db11 ss11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc11n c11 ta11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc11p c11 ta11 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff10 c11 d11 db11 fdc10 fdcb10 vdd vss saff
xbd12n d12 sa12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd12p d12 sa12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb12n db12 ss12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb12p db12 ss12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc12n c12 ta12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc12p c12 ta12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff11 c12 d12 db12 fdc11 fdcb11 vdd vss saff
xbd13n d13 sa13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd13p d13 sa13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb13n db13 ss13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb13p db13 ss13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc13n c13 ta13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc13p c13 ta13 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff12 c13 d13 db13 fdc12 fdcb12 vdd vss saff
xbd14n d14 sa14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd14p d14 sa14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb14n db14 ss14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb14p db14 ss14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc14n c14 ta14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc14p c14 ta14 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff13 c14 d14 db14 fdc13 fdcb13 vdd vss saff
xbd15n d15 sa15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd15p d15 sa15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb15n db15 ss15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb15p db15 ss15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc15n c15 ta15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc15p c15 ta15 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff14 c15 d15 db15 fdc14 fdcb14 vdd vss saff
xbd16n d16 sa16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff d: isolates the chain
xbd16p d16 sa16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbdb16n db16 ss16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to saff db: as bd
xbdb16p db16 ss16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges
xbc16n c16 ta16 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer to saff clk: drives tail and precharge
xbc16p c16 ta16 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
xff15 c16 d16 db16 fdc15 fdcb15 vdd vss saff

* dummy loads: the last stages drive what the others do
xstart_dumn start_dumo ss16 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next-stage load for the last stage
xstart_dump start_dumo ss16 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ next-stage load for the last stage
xstop_dumn stop_dumo ts16 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next-stage load for the last stage
xstop_dump stop_dumo ts16 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ next-stage load for the last stage

Cw_sa1 sa1 vss 1f $ wire estimate
Cw_ss1 ss1 vss 1f $ wire estimate
Cw_ta1 ta1 vss 1f $ wire estimate
Cw_ts1 ts1 vss 1f $ wire estimate
Cw_d1 d1 vss 1f $ wire estimate
Cw_db1 db1 vss 1f $ wire estimate
Cw_c1 c1 vss 1f $ wire estimate
Cw_sa2 sa2 vss 1f $ wire estimate
Cw_ss2 ss2 vss 1f $ wire estimate
Cw_ta2 ta2 vss 1f $ wire estimate
Cw_ts2 ts2 vss 1f $ wire estimate
Cw_d2 d2 vss 1f $ wire estimate
Cw_db2 db2 vss 1f $ wire estimate
Cw_c2 c2 vss 1f $ wire estimate
Cw_sa3 sa3 vss 1f $ wire estimate
Cw_ss3 ss3 vss 1f $ wire estimate
Cw_ta3 ta3 vss 1f $ wire estimate
Cw_ts3 ts3 vss 1f $ wire estimate
Cw_d3 d3 vss 1f $ wire estimate
Cw_db3 db3 vss 1f $ wire estimate
Cw_c3 c3 vss 1f $ wire estimate
Cw_sa4 sa4 vss 1f $ wire estimate
Cw_ss4 ss4 vss 1f $ wire estimate
Cw_ta4 ta4 vss 1f $ wire estimate
Cw_ts4 ts4 vss 1f $ wire estimate
Cw_d4 d4 vss 1f $ wire estimate
Cw_db4 db4 vss 1f $ wire estimate
Cw_c4 c4 vss 1f $ wire estimate
Cw_sa5 sa5 vss 1f $ wire estimate
Cw_ss5 ss5 vss 1f $ wire estimate
Cw_ta5 ta5 vss 1f $ wire estimate
Cw_ts5 ts5 vss 1f $ wire estimate
Cw_d5 d5 vss 1f $ wire estimate
Cw_db5 db5 vss 1f $ wire estimate
Cw_c5 c5 vss 1f $ wire estimate
Cw_sa6 sa6 vss 1f $ wire estimate
Cw_ss6 ss6 vss 1f $ wire estimate
Cw_ta6 ta6 vss 1f $ wire estimate
Cw_ts6 ts6 vss 1f $ wire estimate
Cw_d6 d6 vss 1f $ wire estimate
Cw_db6 db6 vss 1f $ wire estimate
Cw_c6 c6 vss 1f $ wire estimate
Cw_sa7 sa7 vss 1f $ wire estimate
Cw_ss7 ss7 vss 1f $ wire estimate
Cw_ta7 ta7 vss 1f $ wire estimate
Cw_ts7 ts7 vss 1f $ wire estimate
Cw_d7 d7 vss 1f $ wire estimate
Cw_db7 db7 vss 1f $ wire estimate
Cw_c7 c7 vss 1f $ wire estimate
Cw_sa8 sa8 vss 1f $ wire estimate
Cw_ss8 ss8 vss 1f $ wire estimate
Cw_ta8 ta8 vss 1f $ wire estimate
Cw_ts8 ts8 vss 1f $ wire estimate
Cw_d8 d8 vss 1f $ wire estimate
Cw_db8 db8 vss 1f $ wire estimate
Cw_c8 c8 vss 1f $ wire estimate
Cw_sa9 sa9 vss 1f $ wire estimate
Cw_ss9 ss9 vss 1f $ wire estimate
Cw_ta9 ta9 vss 1f $ wire estimate
Cw_ts9 ts9 vss 1f $ wire estimate
Cw_d9 d9 vss 1f $ wire estimate
Cw_db9 db9 vss 1f $ wire estimate
Cw_c9 c9 vss 1f $ wire estimate
Cw_sa10 sa10 vss 1f $ wire estimate
Cw_ss10 ss10 vss 1f $ wire estimate
Cw_ta10 ta10 vss 1f $ wire estimate
Cw_ts10 ts10 vss 1f $ wire estimate
Cw_d10 d10 vss 1f $ wire estimate
Cw_db10 db10 vss 1f $ wire estimate
Cw_c10 c10 vss 1f $ wire estimate
Cw_sa11 sa11 vss 1f $ wire estimate
Cw_ss11 ss11 vss 1f $ wire estimate
Cw_ta11 ta11 vss 1f $ wire estimate
Cw_ts11 ts11 vss 1f $ wire estimate
Cw_d11 d11 vss 1f $ wire estimate
Cw_db11 db11 vss 1f $ wire estimate
Cw_c11 c11 vss 1f $ wire estimate
Cw_sa12 sa12 vss 1f $ wire estimate
Cw_ss12 ss12 vss 1f $ wire estimate
Cw_ta12 ta12 vss 1f $ wire estimate
Cw_ts12 ts12 vss 1f $ wire estimate
Cw_d12 d12 vss 1f $ wire estimate
Cw_db12 db12 vss 1f $ wire estimate
Cw_c12 c12 vss 1f $ wire estimate
Cw_sa13 sa13 vss 1f $ wire estimate
Cw_ss13 ss13 vss 1f $ wire estimate
Cw_ta13 ta13 vss 1f $ wire estimate
Cw_ts13 ts13 vss 1f $ wire estimate
Cw_d13 d13 vss 1f $ wire estimate
Cw_db13 db13 vss 1f $ wire estimate
Cw_c13 c13 vss 1f $ wire estimate
Cw_sa14 sa14 vss 1f $ wire estimate
Cw_ss14 ss14 vss 1f $ wire estimate
Cw_ta14 ta14 vss 1f $ wire estimate
Cw_ts14 ts14 vss 1f $ wire estimate
Cw_d14 d14 vss 1f $ wire estimate
Cw_db14 db14 vss 1f $ wire estimate
Cw_c14 c14 vss 1f $ wire estimate
Cw_sa15 sa15 vss 1f $ wire estimate
Cw_ss15 ss15 vss 1f $ wire estimate
Cw_ta15 ta15 vss 1f $ wire estimate
Cw_ts15 ts15 vss 1f $ wire estimate
Cw_d15 d15 vss 1f $ wire estimate
Cw_db15 db15 vss 1f $ wire estimate
Cw_c15 c15 vss 1f $ wire estimate
Cw_sa16 sa16 vss 1f $ wire estimate
Cw_ss16 ss16 vss 1f $ wire estimate
Cw_ta16 ta16 vss 1f $ wire estimate
Cw_ts16 ts16 vss 1f $ wire estimate
Cw_d16 d16 vss 1f $ wire estimate
Cw_db16 db16 vss 1f $ wire estimate
Cw_c16 c16 vss 1f $ wire estimate
Cw_fdcb0 fdcb0 vss 0.5f $ wire estimate
Cw_fdcb1 fdcb1 vss 0.5f $ wire estimate
Cw_fdcb2 fdcb2 vss 0.5f $ wire estimate
Cw_fdcb3 fdcb3 vss 0.5f $ wire estimate
Cw_fdcb4 fdcb4 vss 0.5f $ wire estimate
Cw_fdcb5 fdcb5 vss 0.5f $ wire estimate
Cw_fdcb6 fdcb6 vss 0.5f $ wire estimate
Cw_fdcb7 fdcb7 vss 0.5f $ wire estimate
Cw_fdcb8 fdcb8 vss 0.5f $ wire estimate
Cw_fdcb9 fdcb9 vss 0.5f $ wire estimate
Cw_fdcb10 fdcb10 vss 0.5f $ wire estimate
Cw_fdcb11 fdcb11 vss 0.5f $ wire estimate
Cw_fdcb12 fdcb12 vss 0.5f $ wire estimate
Cw_fdcb13 fdcb13 vss 0.5f $ wire estimate
Cw_fdcb14 fdcb14 vss 0.5f $ wire estimate
Cw_fdcb15 fdcb15 vss 0.5f $ wire estimate
Cw_start_dumo start_dumo vss 0.5f $ wire estimate
Cw_stop_dumo stop_dumo vss 0.5f $ wire estimate
.ends
