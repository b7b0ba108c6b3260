v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=IBIAS}
C {ipin.sym} -400 30 0 0 {name=p1 lab=EN}
C {opin.sym} -400 60 0 0 {name=p2 lab=VBN}
C {opin.sym} -400 90 0 0 {name=p3 lab=VBNC}
C {opin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 150 0 0 {name=p5 lab=VBPC}
C {iopin.sym} -400 180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 210 0 0 {name=p7 lab=VSS}
T {cascode bias generator, 10 uA input, outputs off while EN is low} -400 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 330 0 0 {name=MIN W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 300 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 330 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 360 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {unit 2/1 sets VBN at 10 uA} 40 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 330 0 0 {name=MSWN W=1 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 330 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 360 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 380 330 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {vbn pass, no dc current} 400 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 330 0 0 {name=MSWP W=2 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 740 300 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 700 330 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 740 360 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 330 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {hvt, passes vbn at ss_cold} 760 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 330 0 0 {name=MOFFN W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 300 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 330 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1100 360 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 330 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {vbn to vss in power-down} 1120 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 530 0 0 {name=MINVP W=1 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 500 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 530 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 560 0 0 {name=l19 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 530 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {hvt for power-down leakage} 40 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 530 0 0 {name=MINVN W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l21 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 340 530 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 560 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 530 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {minimum inverter} 400 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 730 0 0 {name=MN1 W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 700 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 730 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 760 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 730 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {unit, 10 uA into the pmos diode} 40 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 730 0 0 {name=MP1C W=16 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l29 sig_type=std_logic lab=CS1}
C {lab_pin.sym} 340 730 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 380 760 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 730 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {quarter density as the ota cascodes} 400 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 730 0 0 {name=MP1 W=4 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 700 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 730 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 760 0 0 {name=l35 sig_type=std_logic lab=CS1}
C {lab_pin.sym} 740 730 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {pmos unit 4/1} 760 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 730 0 0 {name=MOFFP1 W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1100 700 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 730 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1100 760 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1100 730 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {hvt, vbp to vdd in power-down} 1120 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 930 0 0 {name=MN2 W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 900 0 0 {name=l41 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -20 930 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 960 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 930 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {unit, 10 uA} 40 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 930 0 0 {name=MP2 W=1 L=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 930 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 380 960 0 0 {name=l47 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 380 930 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {1/1.5 puts vbpc about 0.3 v below vbp} 400 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 930 0 0 {name=MOFFP2 W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 740 900 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 930 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 740 960 0 0 {name=l51 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 740 930 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {hvt, vbpc to vdd in power-down} 760 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1130 0 0 {name=MP3 W=4 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1100 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1130 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1160 0 0 {name=l55 sig_type=std_logic lab=CS3}
C {lab_pin.sym} 20 1130 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {unit, 10 uA} 40 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1130 0 0 {name=MP3C W=16 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l57 sig_type=std_logic lab=CS3}
C {lab_pin.sym} 340 1130 0 0 {name=l58 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 380 1160 0 0 {name=l59 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 380 1130 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {cascode as in the vbp branch} 400 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1130 0 0 {name=MN3 W=0.5 L=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1100 0 0 {name=l61 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 700 1130 0 0 {name=l62 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 740 1160 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1130 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {0.5/1.5 puts vbnc about 0.3 v above vbn} 760 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1130 0 0 {name=MOFFN3 W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1100 0 0 {name=l65 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1060 1130 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1100 1160 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1130 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {vbnc to vss in power-down} 1120 1175 0 0 0.2 0.2 {}
