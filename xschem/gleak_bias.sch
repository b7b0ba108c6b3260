v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -220 1170 -220 {}
N 1170 -220 1470 -220 {}
N 1470 -220 1870 -220 {}
N 1870 -220 2170 -220 {}
N 2170 -220 2520 -220 {}
N 2520 -220 3000 -220 {}
N -400 300 20 300 {}
N 20 300 820 300 {}
N 820 300 1170 300 {}
N 1170 300 1870 300 {}
N 1870 300 2520 300 {}
N 2520 300 2820 300 {}
N 2820 300 3000 300 {}
N -400 120 -60 120 {}
N -60 120 20 120 {}
N 20 120 400 120 {}
N 400 120 680 120 {}
N -20 180 -60 180 {}
N -60 180 -60 120 {}
N 20 150 20 120 {}
N 20 210 20 300 {}
N 400 180 680 180 {}
N 680 180 820 180 {}
N 820 180 940 180 {}
N 940 180 1130 180 {}
N 820 220 820 180 {}
N 820 280 820 300 {}
N 940 180 940 240 {}
N 1170 -150 1170 -220 {}
N 1170 -90 1170 -10 {}
N 1170 50 1170 100 {}
N 1170 100 1170 150 {}
N 1170 210 1170 300 {}
N 1130 -120 1050 -120 {}
N 1050 -120 1050 100 {}
N 1050 100 1170 100 {}
N 1470 -150 1470 -220 {}
N 1470 -90 1470 100 {}
N 1470 100 1170 100 {}
N 1470 100 1590 100 {}
N 1870 -150 1870 -220 {}
N 1870 -90 1870 -40 {}
N 1870 -40 1870 60 {}
N 1870 60 1870 150 {}
N 1870 210 1870 300 {}
N 1830 -120 1790 -120 {}
N 1790 -120 1790 -40 {}
N 1790 -40 1870 -40 {}
N 2170 -150 2170 -220 {}
N 2170 -90 2170 -40 {}
N 2170 -40 1870 -40 {}
N 1870 60 1970 60 {}
N 2520 -150 2520 -220 {}
N 2520 -90 2520 -10 {}
N 2520 50 2520 100 {}
N 2520 100 2520 150 {}
N 2520 210 2520 300 {}
N 2480 180 2440 180 {}
N 2440 180 2440 100 {}
N 2440 100 2520 100 {}
N 2820 150 2820 100 {}
N 2820 100 2520 100 {}
N 2820 210 2820 300 {}
N 2820 100 2950 100 {}
N -180 510 -180 540 {}
N -180 540 -180 570 {}
N -180 540 -80 540 {}
N -220 480 -260 480 {}
N -260 480 -260 540 {}
N -260 540 -260 600 {}
N -260 600 -220 600 {}
N -400 540 -260 540 {}
C {ipin.sym} -400 120 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 540 0 0 {name=p21 lab=EN}
C {opin.sym} 940 240 0 0 {name=p7 lab=VBN}
C {opin.sym} 2950 100 0 0 {name=p17 lab=VBNC}
C {opin.sym} 1590 100 0 0 {name=p10 lab=VBP}
C {opin.sym} 1970 60 0 0 {name=p13 lab=VBPC}
C {iopin.sym} -400 -220 2 0 {name=p1 lab=VDD}
C {iopin.sym} -400 300 2 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 0 180 0 0 {name=MIN W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {unit 2/1 sets VBN at 10 uA} 30 207 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 380 150 2 1 {name=MSWN W=1 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {vbn pass, no dc current} 350 105 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 700 150 0 1 {name=MSWP W=2 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X body=VDD}
T {hvt, passes vbn at ss_cold} 730 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 250 0 0 {name=MOFFN W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {vbn to vss in power-down} 830 277 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} -200 480 0 0 {name=MINVP W=1 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X body=VDD}
T {hvt for power-down leakage} -170 507 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -200 600 0 0 {name=MINVN W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {minimum inverter} -170 627 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1150 180 0 0 {name=MN1 W=5 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {one 5 um finger as the ota sinks, 25 uA} 1180 207 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 20 0 0 {name=MP1C W=20 L=0.5 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
T {fingers, length and density of the ota cascodes} 1180 47 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 -120 0 0 {name=MP1 W=10 L=1 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
T {two 5 um fingers as the ota tail and top} 1180 -93 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1450 -120 0 0 {name=MOFFP1 W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X body=VDD}
T {hvt, vbp to vdd in power-down} 1480 -93 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1850 180 0 0 {name=MN2 W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {unit, 10 uA} 1880 207 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1850 -120 0 0 {name=MP2 W=2 L=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
T {2/1.5 leaves the ota cascodes headroom at 1.7 v, 105 c} 1880 -93 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2150 -120 0 0 {name=MOFFP2 W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X body=VDD}
T {hvt, vbpc to vdd in power-down} 2180 -93 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -120 0 0 {name=MP3 W=4 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
T {unit, 10 uA} 2530 -93 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 20 0 0 {name=MP3C W=16 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
T {quarter density cascode} 2530 47 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 180 0 0 {name=MN3 W=0.5 L=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {0.5/1.5 puts vbnc about 0.3 v above vbn} 2530 207 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 180 0 0 {name=MOFFN3 W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {vbnc to vss in power-down} 2830 207 0 0 0.2 0.2 {}
T {cascode bias generator, 10 uA input, outputs off while EN is low} -400 -340 0 0 0.4 0.4 {}
C {lab_pin.sym} 360 150 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 150 2 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 780 250 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1130 20 0 0 {name=l8 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1430 -120 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1830 180 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2130 -120 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2480 -120 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2480 20 0 0 {name=l15 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2780 180 0 0 {name=l16 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -180 450 1 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 630 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 540 2 0 {name=l20 sig_type=std_logic lab=ENB}
