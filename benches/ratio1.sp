ratio1: stage-1 integrator gain Cs1/Cf1 and the CAL input from clocked step pairs
* The integrator takes one dp step (v1 - a1 FS) and one dm step (v1 + a1 FS)
* at zero input.  Half their difference over FS is g*a1, where the finite-gain
* factor g (about 0.99) is set by the ota and hardly moves with mismatch, so
* the spread over mismatch samples is that of Cs1/Cf1.  Offsets and charge
* injection cancel in the difference.
* A second reset, with CAL high from one clock before its end, is followed by
* a second dp, dm pair.  The change of v1 over that pair less the change over the
* first is 2 g a1 c0 FS, with c0 = Ccal (VREFP - VCM) / (Cs1 FS), so the OTA offset
* cancels.  Both pairs start from a reset because the leak times an offset-driven
* start (5 mV sigma) otherwise moves c0 by 0.4 % sigma, as much as the mismatch.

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

* input at common mode through the source impedance
rinp vcm0 vinp 500
cinp vinp 0 20p
rinm vcm0 vinm 500
cinm vinm 0 20p

* clocks: phi1 1.5 to 96 ns, phi1e falls at 94.5 ns, phi2 99 to 193.8 ns,
* phi2e falls at 192.3 ns, decisions 5 ns after the strobe at 96.5 ns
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

* logic: enable at 20 ns, reset for 12 clocks with dp as a comparator would
* give at v1 = 0 (cs then refreshes the summing-node common mode), then
* dp in clock 12 and dm in clock 13; reset again from phi2 of clock 14 to
* the end of clock 15, with CAL high from clock 15 on, then dp in clock 16 and
* dm in clock 17
ven ens 0 pwl(0 0 20n 0 20.5n {vdd})
ren ens en 100
vrst rsts 0 pwl(0 {vdd} {12*per} {vdd} {12*per+tr} 0 {14*per+97n} 0 {14*per+97n+tr} {vdd}
+ {16*per} {vdd} {16*per+tr} 0)
rrst rsts rst 100
vcal cals 0 pwl(0 0 {15*per-1n} 0 {15*per-0.5n} {vdd})
rcal cals cal 100
vdm dms 0 pulse(0 {vdd} {13*per+101.5n} {tr} {tr} {per-101n} {4*per})
rdm dms dm 100
vdp1 dps dpx pulse(0 {vdd} {12*per+101.5n} {tr} {tr} {per-101n} {2*per})
vdp3 dpy 0 pulse(0 {vdd} {15*per+101.5n} {tr} {tr} {per-101n} {20*per})
vdp2 dpx dpy pwl(0 0 101.50n 0 102.00n {vdd} 196.81n {vdd} 197.31n 0 296.81n 0 297.31n {vdd} 392.12n {vdd} 392.62n 0 492.12n 0 492.62n {vdd} 587.44n {vdd} 587.94n 0 687.44n 0 687.94n {vdd} 782.75n {vdd} 783.25n 0 882.75n 0 883.25n {vdd} 978.06n {vdd} 978.56n 0 1078.06n 0 1078.56n {vdd} 1173.38n {vdd} 1173.88n 0 1273.38n 0 1273.88n {vdd} 1368.69n {vdd} 1369.19n 0 1468.69n 0 1469.19n {vdd} 1564.00n {vdd} 1564.50n 0 1664.00n 0 1664.50n {vdd} 1759.31n {vdd} 1759.81n 0 1859.31n 0 1859.81n {vdd} 1954.62n {vdd} 1955.12n 0 2054.62n 0 2055.12n {vdd} 2149.94n {vdd} 2150.44n 0 2249.94n 0 2250.44n {vdd} 2345.25n {vdd} 2345.75n 0)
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

* Trapezoidal rule at reltol=1e-4 with a longer largest step runs 2.3 times faster than gear
* at 1e-5 and moves the figures by under 0.002 dB, 0.2 uV and 2e-6 in a1 (doc/benches.rst).
.option klu reltol=1e-4 abstol=1e-13 vntol=1e-7
.save v(outp) v(outm) v(vrefp) v(vrefn) v(vcm)

.control
tran 0.2n 3710.9375n 0 2n
let v1 = v(outp) - v(outm)
let fs = v(vrefp) - v(vrefn)
let lift = v(vrefp) - v(vcm)

* end of phi1 in clocks 12 (v1 = 0), 13 (after dp) and 14 (after dm),
* then 16 (v1 = 0 with CAL), 17 (after dp) and 18 (after dm)
meas tran v0 find v1 at=2436.7500n
meas tran vdp find v1 at=2632.0625n
meas tran vdm find v1 at=2827.3750n
meas tran vc0 find v1 at=3218.0000n
meas tran vcdm find v1 at=3608.6250n
meas tran fsv find fs at=2632.0625n
meas tran liftv find lift at=3413.3125n
* a1 reads 0.5; the window is wide, so that a wrong unit count prints its a1 for the row
let a1 = ((vdm - vdp) - (vdp - v0)) / (2 * fsv)
if (a1 > 0.2) & (a1 < 1.5)
  echo "a1 = $&a1"
else
  echo "ratio1: step gain out of range"
end

* c0 reads 0.0055 at tt, so half or twice that, or the wrong sign, is a broken CAL path
let c0 = ((vcdm - vc0) - (vdm - v0)) / (2 * a1 * fsv)
let ccal_cs1 = c0 * fsv / liftv
if (c0 > 0.003) & (c0 < 0.009)
  echo "c0 = $&c0"
  echo "ccal_cs1 = $&ccal_cs1"
else
  echo "ratio1: CAL step out of range"
end
.endc
.end
