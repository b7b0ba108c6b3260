offset1: stage-1 ota input-referred offset inside gleak_integ1, one mismatch sample
* The ota1_gain bench cut to 13 clocks. RST falls at the start of phi1 of clock 12, so the
* summing-node island closes the loop through Cf1 alone and v1 settles near the ota's offset.
* The dac step of clock 12 (+0.5 FS in, dp high) then moves v1 by about -0.2 V, which gives the
* chord gain at the end of phi1 of clock 13. The bias and the common mode still settle during
* reset: against ota1_gain, eight reset clocks moved single samples by up to 0.27 mV and twelve
* by up to 0.14 mV. xbias and xdut come first, as in ota1_gain, so that a seed draws the same
* mismatch in both decks.

.param per=195.3125n
.param tr=0.5n

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrail rail 0 {vdd}
ibias rail ibias 10u
rbias rail ibias 10meg
vcm0 vcm0 0 0.9
rcm vcm0 vcm 50
ccm vcm 0 100p
vcmi0 vcmi0 0 0.5
rcmi vcmi0 vcmi 50
ccmi vcmi 0 100p
vrp0 vrp0 0 1.3
rrp vrp0 vrefp 50
crp vrefp 0 100p
vrn0 vrn0 0 0.5
rrn vrn0 vrefn 50
crn vrefn 0 100p

* input at +0.5 FS through the source impedance
vinp0 vinp0 0 1.1
rinp vinp0 vinp 500
cinp vinp 0 20p
vinm0 vinm0 0 0.7
rinm vinm0 vinm 500
cinm vinm 0 20p

* clocks as in ota1_gain
vp1 p1s 0 pulse(0 {vdd} 1.5n {tr} {tr} 94n {per})
vp1b p1bs 0 pulse({vdd} 0 1.5n {tr} {tr} 94n {per})
vp1e p1es 0 pulse(0 {vdd} 1.5n {tr} {tr} 92.5n {per})
vp1eb p1ebs 0 pulse({vdd} 0 1.5n {tr} {tr} 92.5n {per})
vp2 p2s 0 pulse(0 {vdd} 99n {tr} {tr} 94.3n {per})
vp2b p2bs 0 pulse({vdd} 0 99n {tr} {tr} 94.3n {per})
vp2e p2es 0 pulse(0 {vdd} 99n {tr} {tr} 92.8n {per})
vp2eb p2ebs 0 pulse({vdd} 0 99n {tr} {tr} 92.8n {per})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100

* logic: power-down until 20 ns so that the operating point is the defined power-down state,
* reset for 12 clocks, dp high from the first strobe on
ven ens 0 pwl(0 0 20n 0 20.5n {vdd})
ren ens en 100
vrst rsts 0 pwl(0 {vdd} {12*per} {vdd} {12*per+tr} 0)
rrst rsts rst 100
vcal cals 0 0
rcal cals cal 100
vdm dms 0 0
rdm dms dm 100
vdp dps 0 pwl(0 0 101.5n 0 102n {vdd})
rdp dps dp 100

xbias ibias en vbn vbnc vbp vbpc vdd vss gleak_bias
xdut vinp vinm vcm vcmi vrefp vrefn outp outm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dm cal rst en
+ vbn vbnc vbp vbpc vdd vss gleak_integ1

* load: comparator input and stage-2 sampling capacitor, switched by phase
xccp outp vss sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1 m=1
xccm outm vss sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1 m=1
xlp1 ltp lbp sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
xlp2 ltp lbp sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
xlm1 ltm lbm sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
xlm2 ltm lbm sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
xltp ltp p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xltm ltm p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlpn lbp p1 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlpp lbp p1b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xlmn lbm p1 outm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlmp lbm p1b outm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xlvpn lbp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlvpp lbp p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xlvmn lbm p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlvmp lbm p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

* The model's stage1 tolerances take half the timepoints of ota1_gain's and move the offset of
* six samples by 0.01 to 0.03 mV.
.option klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(outp) v(outm) v(xdut.sp) v(xdut.sm)

.control
tran 1n 2634.0625n 0 5n
let v1 = v(outp) - v(outm)
let vs = v(xdut.sp) - v(xdut.sm)
let vo = (v(outp) + v(outm)) / 2

* end of phi1 in clock 12 (released) and clock 13 (after the dac step)
meas tran v1_release find v1 at=2436.75n
meas tran vs_release find vs at=2436.75n
meas tran vo_release find vo at=2436.75n
meas tran v1_step find v1 at=2632.0625n
meas tran vs_step find vs at=2632.0625n
.endc
.end
