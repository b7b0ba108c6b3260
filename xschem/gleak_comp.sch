v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -800 -300 -380 -300 {}
N -380 -300 -120 -300 {}
N -380 -240 -120 -240 {}
N -120 -240 100 -240 {}
N 100 -240 100 -210 {}
N 420 -240 420 -210 {}
N 100 -240 420 -240 {}
N 420 -240 740 -240 {}
N 740 -240 1060 -240 {}
N 1060 -240 1060 -210 {}
N 1060 -150 1060 -40 {}
N 20 20 150 20 {}
N 150 20 280 20 {}
N 20 -40 280 -40 {}
N 280 -40 620 -40 {}
N 620 -40 920 -40 {}
N 920 -40 1060 -40 {}
N 1060 -40 1300 -40 {}
N 1300 -40 1500 -40 {}
N -800 500 -380 500 {}
N -380 500 -120 500 {}
N -380 560 -120 560 {}
N -120 560 100 560 {}
N 100 560 100 590 {}
N 420 560 420 590 {}
N 100 560 420 560 {}
N 420 560 740 560 {}
N 740 560 1060 560 {}
N 1060 560 1060 590 {}
N 1060 650 1060 760 {}
N 20 820 150 820 {}
N 150 820 280 820 {}
N 20 760 280 760 {}
N 280 760 620 760 {}
N 620 760 920 760 {}
N 920 760 1060 760 {}
N 1060 760 1300 760 {}
N 1300 760 1500 760 {}
N 1060 -240 1500 -240 {}
N 1500 -240 1980 -240 {}
N 1060 560 1500 560 {}
N 2020 -210 2020 -180 {}
N 2020 -180 2220 -180 {}
N 2220 -180 2380 -180 {}
N 2380 -180 2380 -210 {}
N 2220 -150 2220 -180 {}
N 2020 -410 2020 -380 {}
N 2020 -380 2020 -300 {}
N 2020 -300 2020 -270 {}
N 2380 -410 2380 -380 {}
N 2380 -380 2380 -270 {}
N 1620 -70 1620 -20 {}
N 1620 -20 1820 -20 {}
N 1820 -20 2140 -20 {}
N 2140 -20 2140 -120 {}
N 2140 -120 2180 -120 {}
N 1820 10 1820 -20 {}
N 3220 -170 3220 -150 {}
N 3220 -150 3460 -150 {}
N 3460 -150 3700 -150 {}
N 3700 -150 3700 -170 {}
N 3460 -120 3460 -150 {}
N 3220 -280 3220 -230 {}
N 3700 -280 3700 -230 {}
N 3220 -440 3220 -400 {}
N 3220 -400 3220 -360 {}
N 3220 -360 3220 -340 {}
N 3700 -440 3700 -420 {}
N 3700 -420 3700 -400 {}
N 3700 -400 3700 -380 {}
N 3700 -380 3700 -340 {}
N 3180 -310 3140 -310 {}
N 3140 -310 3140 -420 {}
N 3140 -420 3140 -470 {}
N 3140 -470 3180 -470 {}
N 3740 -310 3780 -310 {}
N 3780 -310 3780 -360 {}
N 3780 -360 3780 -470 {}
N 3780 -470 3740 -470 {}
N 3140 -420 3700 -420 {}
N 3220 -360 3780 -360 {}
N 2380 -380 2700 -380 {}
N 2700 -380 2700 -200 {}
N 2700 -200 2900 -200 {}
N 2900 -200 3180 -200 {}
N 2020 -300 2800 -300 {}
N 2800 -300 2800 -20 {}
N 2800 -20 3840 -20 {}
N 3840 -20 3840 -200 {}
N 3840 -200 3740 -200 {}
N 3020 -400 3220 -400 {}
N 3020 -230 3220 -230 {}
N 3920 -400 3700 -400 {}
N 3920 -230 3700 -230 {}
N 3700 -380 4080 -380 {}
N 3780 -360 4080 -360 {}
N 3120 360 3120 390 {}
N 3120 390 3120 410 {}
N 3120 410 3120 430 {}
N 3450 360 3450 390 {}
N 3450 390 3120 390 {}
N 3120 490 3120 550 {}
N 3120 410 3280 410 {}
N 3820 370 3820 410 {}
N 3820 410 3820 450 {}
N 3780 340 3740 340 {}
N 3740 340 3740 410 {}
N 3740 410 3740 480 {}
N 3740 480 3780 480 {}
N 3740 410 3680 410 {}
N 3820 410 3920 410 {}
N 4320 370 4320 410 {}
N 4320 410 4320 450 {}
N 4280 340 4240 340 {}
N 4240 340 4240 410 {}
N 4240 410 4240 480 {}
N 4240 480 4280 480 {}
N 4240 410 4180 410 {}
N 4320 410 4420 410 {}
N 4620 -540 4620 -500 {}
N 4620 -500 4620 -460 {}
N 4580 -570 4540 -570 {}
N 4540 -570 4540 -500 {}
N 4540 -500 4540 -430 {}
N 4540 -430 4580 -430 {}
N 4540 -500 4360 -500 {}
N 4360 -500 4260 -500 {}
N 4620 -500 4720 -500 {}
N 4620 -200 4620 -160 {}
N 4620 -160 4620 -120 {}
N 4580 -230 4540 -230 {}
N 4540 -230 4540 -160 {}
N 4540 -160 4540 -90 {}
N 4540 -90 4580 -90 {}
N 4540 -160 4360 -160 {}
N 4360 -160 4260 -160 {}
N 4620 -160 4720 -160 {}
N 5220 -470 5220 -420 {}
N 5220 -360 5220 -310 {}
N 5220 -110 5220 -170 {}
N 5520 -110 5520 -170 {}
N 5820 -110 5820 -170 {}
N 5220 -250 5220 -170 {}
N 5220 -170 5520 -170 {}
N 5520 -170 5820 -170 {}
N 5820 -170 5960 -170 {}
N 6070 -470 6070 -420 {}
N 6070 -110 6070 -170 {}
N 6370 -110 6370 -170 {}
N 6070 -360 6070 -170 {}
N 6070 -170 6370 -170 {}
N 6370 -170 6510 -170 {}
N -380 1300 -380 1330 {}
N -380 1330 -380 1350 {}
N -380 1350 -380 1370 {}
N -50 1300 -50 1330 {}
N -50 1330 -380 1330 {}
N -380 1430 -380 1490 {}
N -380 1350 -220 1350 {}
N 320 1310 320 1350 {}
N 320 1350 320 1390 {}
N 280 1280 240 1280 {}
N 240 1280 240 1350 {}
N 240 1350 240 1420 {}
N 240 1420 280 1420 {}
N 240 1350 180 1350 {}
N 320 1350 420 1350 {}
N 820 1310 820 1350 {}
N 820 1350 820 1390 {}
N 780 1280 740 1280 {}
N 740 1280 740 1350 {}
N 740 1350 740 1420 {}
N 740 1420 780 1420 {}
N 740 1350 680 1350 {}
N 820 1350 920 1350 {}
N 1420 1300 1420 1330 {}
N 1420 1330 1420 1350 {}
N 1420 1350 1420 1370 {}
N 1750 1300 1750 1330 {}
N 1750 1330 1420 1330 {}
N 1420 1430 1420 1490 {}
N 1420 1350 1580 1350 {}
N 2120 1310 2120 1350 {}
N 2120 1350 2120 1390 {}
N 2080 1280 2040 1280 {}
N 2040 1280 2040 1350 {}
N 2040 1350 2040 1420 {}
N 2040 1420 2080 1420 {}
N 2040 1350 1980 1350 {}
N 2120 1350 2220 1350 {}
N 2720 1300 2720 1330 {}
N 2720 1330 2720 1350 {}
N 2720 1350 2720 1370 {}
N 3050 1300 3050 1330 {}
N 3050 1330 2720 1330 {}
N 2720 1430 2720 1490 {}
N 2720 1350 2880 1350 {}
N 3420 1310 3420 1350 {}
N 3420 1350 3420 1390 {}
N 3380 1280 3340 1280 {}
N 3340 1280 3340 1350 {}
N 3340 1350 3340 1420 {}
N 3340 1420 3380 1420 {}
N 3340 1350 3280 1350 {}
N 3420 1350 3520 1350 {}
C {ipin.sym} -800 -300 0 0 {name=p14 lab=INP}
C {ipin.sym} -800 500 0 0 {name=p29 lab=INM}
C {ipin.sym} -1100 -800 0 0 {name=p1 lab=DITH}
C {ipin.sym} -1100 -760 0 0 {name=p2 lab=DEN}
C {ipin.sym} -1100 -720 0 0 {name=p3 lab=P1E}
C {ipin.sym} -1100 -680 0 0 {name=p4 lab=P1EB}
C {ipin.sym} -1100 -640 0 0 {name=p5 lab=STRB}
C {ipin.sym} -1100 -600 0 0 {name=p6 lab=EN}
C {ipin.sym} -1100 -560 0 0 {name=p7 lab=VCM}
C {ipin.sym} -1100 -520 0 0 {name=p8 lab=VREFP}
C {ipin.sym} -1100 -480 0 0 {name=p9 lab=VREFN}
C {ipin.sym} -1100 -440 0 0 {name=p10 lab=VBN}
C {ipin.sym} -1100 -400 0 0 {name=p11 lab=VBP}
C {opin.sym} 4720 -500 0 0 {name=p92 lab=D}
C {opin.sym} 4720 -160 0 0 {name=p96 lab=DB}
C {opin.sym} 5960 -170 0 0 {name=p109 lab=Y}
C {iopin.sym} -1100 -360 0 0 {name=p12 lab=VDD}
C {iopin.sym} -1100 -320 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -400 -270 0 0 {name=MSPN
L=0.15
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
 body=VSS}
T {lvt, 1.2 um for Ron C of the hold node within 3 ns at ss_cold} -430 -315 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -100 -270 0 1 {name=MSPP
L=0.35
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
 body=VDD}
T {lvt, 1.2 um for Ron C of the hold node within 3 ns at ss_cold} -70 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -400 530 0 0 {name=MSMN
L=0.15
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
 body=VSS}
T {lvt, 1.2 um for Ron C of the hold node within 3 ns at ss_cold} -430 485 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -100 530 0 1 {name=MSMP
L=0.35
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
 body=VDD}
T {lvt, 1.2 um for Ron C of the hold node within 3 ns at ss_cold} -70 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -180 0 0 {name=CHP1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
T {two hold units, dither one fifth with parasitics} 130 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -180 0 0 {name=CHP2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
T {two hold units, dither one fifth with parasitics} 450 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 620 0 0 {name=CHM1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
T {two hold units, dither one fifth with parasitics} 130 647 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 620 0 0 {name=CHM2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
T {two hold units, dither one fifth with parasitics} 450 647 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -180 0 0 {name=CDP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {0.2 fs step on the held node with its drawn wire} 1090 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 620 0 0 {name=CDM model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {0.2 fs step on the held node with its drawn wire} 1090 647 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 -10 2 1 {name=MCPN
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
 body=VSS}
T {lvt, plate back to vcm in phi1} -30 17 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 -10 2 0 {name=MCPP
L=0.35
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
 body=VDD}
T {lvt, plate back to vcm in phi1} 330 17 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 790 2 1 {name=MCMN
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
 body=VSS}
T {lvt, plate back to vcm in phi1} -30 817 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 790 2 0 {name=MCMP
L=0.35
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
 body=VDD}
T {lvt, plate back to vcm in phi1} 330 817 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -10 2 1 {name=MRPP
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
 body=VDD}
T {vsg 1.3 v, sized with the dither plate} 630 17 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -10 0 0 {name=MRPN
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {vgs 1.2 v, sized with the dither plate} 930 17 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 790 2 1 {name=MRMP
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
 body=VDD}
T {vsg 1.3 v, sized with the dither plate} 630 817 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 790 0 0 {name=MRMN
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {vgs 1.2 v, sized with the dither plate} 930 817 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -400 1400 0 0 {name=XSELNA
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {two-high stack, twice 0.84 for the drawn wire} -370 1427 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -400 1520 0 0 {name=XSELNB
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {two-high stack, twice 0.84 for the drawn wire} -370 1547 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} -400 1270 0 0 {name=XSELPA
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down, doubled for the drawn wire} -370 1297 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} -70 1270 0 0 {name=XSELPB
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down, doubled for the drawn wire} -40 1297 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1420 0 0 {name=XSELIN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {drives the plate switches and the drawn wire} 330 1447 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 300 1280 0 0 {name=XSELIP
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down, doubled for the drawn wire} 330 1307 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1420 0 0 {name=XDIN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {minimum, drives two gates} 830 1447 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 1280 0 0 {name=XDIP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down} 830 1307 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1400 0 0 {name=XHINA
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {two-high stack, twice 0.84 for the drawn wire} 1430 1427 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1520 0 0 {name=XHINB
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {two-high stack, twice 0.84 for the drawn wire} 1430 1547 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1400 1270 0 0 {name=XHIPA
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down, doubled for the drawn wire} 1430 1297 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1730 1270 0 0 {name=XHIPB
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down, doubled for the drawn wire} 1760 1297 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1420 0 0 {name=XHIIN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {drives the plate switches and the drawn wire} 2130 1447 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2100 1280 0 0 {name=XHIIP
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down, doubled for the drawn wire} 2130 1307 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 1400 0 0 {name=XLONA
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {two-high stack, twice 0.84 for the drawn wire} 2730 1427 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 1520 0 0 {name=XLONB
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {two-high stack, twice 0.84 for the drawn wire} 2730 1547 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2700 1270 0 0 {name=XLOPA
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down, doubled for the drawn wire} 2730 1297 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3030 1270 0 0 {name=XLOPB
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down, doubled for the drawn wire} 3060 1297 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 1420 0 0 {name=XLOIN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {drives the plate switches and the drawn wire} 3430 1447 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3400 1280 0 0 {name=XLOIP
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down, doubled for the drawn wire} 3430 1307 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2000 -240 0 0 {name=MIP
L=0.45
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
 body=VSS}
T {lvt, 5.4 um2 in two fingers, tail keeps 0.27 v at ss_cold} 1970 -213 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2400 -240 0 1 {name=MIM
L=0.45
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
 body=VSS}
T {lvt, 5.4 um2 in two fingers, tail keeps 0.27 v at ss_cold} 2430 -213 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 -440 0 0 {name=RLN
L=28
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {high_po, 29 kohm, gain 5.6, no vt mismatch} 1990 -413 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 -440 0 1 {name=RLP
L=28
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {high_po, 29 kohm, gain 5.6, no vt mismatch} 2410 -413 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -120 0 0 {name=MT
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {twice the bias unit, 20 ua} 2230 -93 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -100 0 0 {name=MBS
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {bias pass, carries no current} 1630 -73 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 40 0 0 {name=MBD
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {tail gate low in power-down} 1830 67 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4300 480 0 0 {name=XENN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {minimum, drives two gates} 4330 507 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 4300 340 0 0 {name=XENP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down} 4330 367 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3440 -90 0 0 {name=MCK
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {latch tail, 1.5 ns decision at ss_cold} 3470 -63 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3200 -200 0 0 {name=ML1
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
 body=VSS}
T {lvt, gates near 1.4 v at ss_cold} 3230 -173 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3720 -200 0 1 {name=ML2
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
 body=VSS}
T {lvt, gates near 1.4 v at ss_cold} 3690 -173 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 -310 0 0 {name=MX1
L=0.3
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {cross pair, 0.6 um2 in two fingers for matching} 3230 -283 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3720 -310 0 1 {name=MX2
L=0.3
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {cross pair, 0.6 um2 in two fingers for matching} 3690 -283 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3200 -470 0 0 {name=MY1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {cross pair, small for fast regeneration} 3230 -443 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3720 -470 0 1 {name=MY2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {cross pair, small for fast regeneration} 3690 -443 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3000 -430 0 0 {name=MR1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt reset, settles within the 90 ns low} 2970 -403 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3940 -430 0 1 {name=MR2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt reset, settles within the 90 ns low} 3970 -403 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3000 -260 0 0 {name=MR3
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt reset, settles within the 90 ns low} 2970 -233 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3940 -260 0 1 {name=MR4
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt reset, settles within the 90 ns low} 3970 -233 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 460 0 0 {name=XCKNA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {0.84 for the two-high stack} 3130 487 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 580 0 0 {name=XCKNB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {0.84 for the two-high stack} 3130 607 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3100 330 0 0 {name=XCKPA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down} 3130 357 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3430 330 0 0 {name=XCKPB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down} 3460 357 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3800 480 0 0 {name=XCKIN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {drives the latch tail and four resets} 3830 507 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3800 340 0 0 {name=XCKIP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down} 3830 367 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4600 -430 0 0 {name=XDN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {50 ff in 0.3 ns, threshold below mid-rail} 4630 -403 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 4600 -570 0 0 {name=XDP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down} 4630 -543 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4600 -90 0 0 {name=XDBN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {50 ff in 0.3 ns, threshold below mid-rail} 4630 -63 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 4600 -230 0 0 {name=XDBP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt, across the supply in power-down} 4630 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5200 -80 0 0 {name=MQN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {minimum, y has a clock to settle} 5230 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5500 -80 0 0 {name=MQN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {minimum, y has a clock to settle} 5530 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5800 -80 0 0 {name=MQN3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {minimum, holds y low in power-down} 5830 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 5200 -500 0 0 {name=MQP1
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt stack of three, 1.5 for y} 5230 -473 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 5200 -390 0 0 {name=MQP2
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt stack of three, 1.5 for y} 5230 -363 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 5200 -280 0 0 {name=MQP3
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt stack of three, 1.5 for y} 5230 -253 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6050 -80 0 0 {name=MBN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {minimum, y has a clock to settle} 6080 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6350 -80 0 0 {name=MBN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
 body=VSS}
T {minimum, y has a clock to settle} 6380 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 6050 -500 0 0 {name=MBP1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt stack of two} 6080 -473 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 6050 -390 0 0 {name=MBP2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
 body=VDD}
T {hvt stack of two} 6080 -363 0 0 0.2 0.2 {}
T {vbp is not used, the preamp tail mirrors vbn} -1100 -880 0 0 0.3 0.3 {}
T {track and hold, dither plates} -800 -440 0 0 0.5 0.5 {}
C {lab_pin.sym} -420 -270 0 0 {name=l15 sig_type=std_logic lab=P1E}
C {lab_pin.sym} -80 -270 2 0 {name=l16 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 100 -150 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -150 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -10 0 0 {name=l20 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 320 -10 2 0 {name=l21 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 150 20 3 0 {name=l22 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 -10 0 0 {name=l23 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 620 20 3 0 {name=l24 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 880 -10 0 0 {name=l25 sig_type=std_logic lab=LO}
C {lab_pin.sym} 920 20 3 0 {name=l26 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1500 -40 2 0 {name=l28 sig_type=std_logic lab=PLP}
C {lab_pin.sym} -420 530 0 0 {name=l30 sig_type=std_logic lab=P1E}
C {lab_pin.sym} -80 530 2 0 {name=l31 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 100 650 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 650 3 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 790 0 0 {name=l35 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 320 790 2 0 {name=l36 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 150 820 3 0 {name=l37 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 790 0 0 {name=l38 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 620 820 3 0 {name=l39 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 880 790 0 0 {name=l40 sig_type=std_logic lab=HI}
C {lab_pin.sym} 920 820 3 0 {name=l41 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1500 760 2 0 {name=l43 sig_type=std_logic lab=PLM}
C {lab_pin.sym} 1500 -240 1 0 {name=l44 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1500 560 2 0 {name=l45 sig_type=std_logic lab=HM}
T {preamp} 1700 -640 0 0 0.5 0.5 {}
C {lab_pin.sym} 2420 -240 2 0 {name=l46 sig_type=std_logic lab=HM}
C {lab_pin.sym} 2220 -180 1 0 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2220 -90 3 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -470 1 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -470 1 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 -440 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -440 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -130 1 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 -100 0 0 {name=l55 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1780 40 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 70 3 0 {name=l57 sig_type=std_logic lab=VSS}
T {latch} 2950 -640 0 0 0.5 0.5 {}
C {lab_pin.sym} 3220 -500 1 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3700 -500 1 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -90 0 0 {name=l60 sig_type=std_logic lab=CK}
C {lab_pin.sym} 3460 -60 3 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -460 1 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -430 0 0 {name=l64 sig_type=std_logic lab=CK}
C {lab_pin.sym} 3920 -460 1 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3960 -430 2 0 {name=l66 sig_type=std_logic lab=CK}
C {lab_pin.sym} 3020 -290 1 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -260 0 0 {name=l68 sig_type=std_logic lab=CK}
C {lab_pin.sym} 3920 -290 1 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3960 -260 2 0 {name=l70 sig_type=std_logic lab=CK}
C {lab_pin.sym} 4080 -380 2 0 {name=l71 sig_type=std_logic lab=O2}
C {lab_pin.sym} 4080 -360 2 0 {name=l72 sig_type=std_logic lab=O1}
T {strobe and enable} 3000 200 0 0 0.5 0.5 {}
C {lab_pin.sym} 3120 300 1 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3450 300 1 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 610 3 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 330 0 0 {name=l76 sig_type=std_logic lab=STRB}
C {lab_pin.sym} 3080 460 0 0 {name=l77 sig_type=std_logic lab=STRB}
C {lab_pin.sym} 3410 330 0 0 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3080 580 0 0 {name=l79 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3280 410 2 0 {name=l80 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 3820 310 1 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 510 3 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 410 0 0 {name=l83 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 3920 410 2 0 {name=l84 sig_type=std_logic lab=CK}
C {lab_pin.sym} 4320 310 1 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 510 3 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 410 0 0 {name=l87 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4420 410 2 0 {name=l88 sig_type=std_logic lab=ENB}
T {outputs} 4400 -640 0 0 0.5 0.5 {}
C {lab_pin.sym} 4620 -600 1 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 -400 3 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 -500 0 0 {name=l91 sig_type=std_logic lab=O1}
C {lab_pin.sym} 4620 -260 1 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 -60 3 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 -160 0 0 {name=l95 sig_type=std_logic lab=O2}
T {output latch} 5100 -640 0 0 0.5 0.5 {}
C {lab_pin.sym} 5180 -500 0 0 {name=l99 sig_type=std_logic lab=DB}
C {lab_pin.sym} 5180 -390 0 0 {name=l100 sig_type=std_logic lab=QB}
C {lab_pin.sym} 5180 -280 0 0 {name=l101 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5220 -530 1 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5180 -80 0 0 {name=l103 sig_type=std_logic lab=DB}
C {lab_pin.sym} 5220 -50 3 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5480 -80 0 0 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 5520 -50 3 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 -80 0 0 {name=l107 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5820 -50 3 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6030 -500 0 0 {name=l110 sig_type=std_logic lab=D}
C {lab_pin.sym} 6030 -390 0 0 {name=l111 sig_type=std_logic lab=Y}
C {lab_pin.sym} 6070 -530 1 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6030 -80 0 0 {name=l113 sig_type=std_logic lab=D}
C {lab_pin.sym} 6070 -50 3 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6330 -80 0 0 {name=l115 sig_type=std_logic lab=Y}
C {lab_pin.sym} 6370 -50 3 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6510 -170 2 0 {name=l117 sig_type=std_logic lab=QB}
T {dither select} -600 1140 0 0 0.5 0.5 {}
C {lab_pin.sym} -380 1240 1 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -50 1240 1 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 1550 3 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 1270 0 0 {name=l121 sig_type=std_logic lab=DEN}
C {lab_pin.sym} -420 1400 0 0 {name=l122 sig_type=std_logic lab=DEN}
C {lab_pin.sym} -90 1270 0 0 {name=l123 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} -420 1520 0 0 {name=l124 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} -220 1350 2 0 {name=l125 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 320 1250 1 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1450 3 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1350 0 0 {name=l128 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 420 1350 2 0 {name=l129 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 820 1250 1 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1450 3 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1350 0 0 {name=l132 sig_type=std_logic lab=DITH}
C {lab_pin.sym} 920 1350 2 0 {name=l133 sig_type=std_logic lab=DITHB}
C {lab_pin.sym} 1420 1240 1 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1750 1240 1 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1550 3 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1270 0 0 {name=l137 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1380 1400 0 0 {name=l138 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1710 1270 0 0 {name=l139 sig_type=std_logic lab=DITH}
C {lab_pin.sym} 1380 1520 0 0 {name=l140 sig_type=std_logic lab=DITH}
C {lab_pin.sym} 1580 1350 2 0 {name=l141 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2120 1250 1 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1450 3 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1350 0 0 {name=l144 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2220 1350 2 0 {name=l145 sig_type=std_logic lab=HI}
C {lab_pin.sym} 2720 1240 1 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3050 1240 1 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1550 3 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 1270 0 0 {name=l149 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 2680 1400 0 0 {name=l150 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 3010 1270 0 0 {name=l151 sig_type=std_logic lab=DITHB}
C {lab_pin.sym} 2680 1520 0 0 {name=l152 sig_type=std_logic lab=DITHB}
C {lab_pin.sym} 2880 1350 2 0 {name=l153 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 3420 1250 1 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 1450 3 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 1350 0 0 {name=l156 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 3520 1350 2 0 {name=l157 sig_type=std_logic lab=LO}
