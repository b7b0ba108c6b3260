integ1_step: stage-1 integrator settling from the decision edge
* After 12 clocks of reset the integrator sees +0.25 FS with y1 = +1 (v1 to
* -0.3 V), then y1 = -1, which moves v1 by +0.5 V in phi2.  That phi2 is
* stretched by 400 ns so that its end gives the final value.  The decision
* rises 5 ns after the strobe, and the settling time is taken from that edge
* to the last time v1 leaves the 0.1 % band (0.5 mV) around the final value.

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

* input +0.25 FS (0.2 V differential) through the source impedance
vinp0 vinp0 0 1.0
rinp vinp0 vinp 500
cinp vinp 0 20p
vinm0 vinm0 0 0.8
rinm vinm0 vinm 500
cinm vinm 0 20p


* clocks from the clock-generator timing, 0.5 ns edges through 100 ohm
vp1 p1s 0 pwl(0.00n 0 1.50n 0 2.00n {vdd} 96.00n {vdd} 96.50n 0 196.81n 0 197.31n {vdd} 291.31n {vdd} 291.81n 0 392.12n 0 392.62n {vdd} 486.62n {vdd} 487.12n 0 587.44n 0 587.94n {vdd} 681.94n {vdd} 682.44n 0 782.75n 0 783.25n {vdd} 877.25n {vdd} 877.75n 0 978.06n 0 978.56n {vdd} 1072.56n {vdd} 1073.06n 0 1173.38n 0 1173.88n {vdd} 1267.88n {vdd} 1268.38n 0 1368.69n 0 1369.19n {vdd} 1463.19n {vdd} 1463.69n 0 1564.00n 0 1564.50n {vdd} 1658.50n {vdd} 1659.00n 0 1759.31n 0 1759.81n {vdd} 1853.81n {vdd} 1854.31n 0 1954.62n 0 1955.12n {vdd} 2049.12n {vdd} 2049.62n 0 2149.94n 0 2150.44n {vdd} 2244.44n {vdd} 2244.94n 0 2345.25n 0 2345.75n {vdd} 2439.75n {vdd} 2440.25n 0 2540.56n 0 2541.06n {vdd} 2635.06n {vdd} 2635.56n 0)
rp1 p1s p1 100
vp1b p1bs 0 pwl(0.00n {vdd} 1.50n {vdd} 2.00n 0 96.00n 0 96.50n {vdd} 196.81n {vdd} 197.31n 0 291.31n 0 291.81n {vdd} 392.12n {vdd} 392.62n 0 486.62n 0 487.12n {vdd} 587.44n {vdd} 587.94n 0 681.94n 0 682.44n {vdd} 782.75n {vdd} 783.25n 0 877.25n 0 877.75n {vdd} 978.06n {vdd} 978.56n 0 1072.56n 0 1073.06n {vdd} 1173.38n {vdd} 1173.88n 0 1267.88n 0 1268.38n {vdd} 1368.69n {vdd} 1369.19n 0 1463.19n 0 1463.69n {vdd} 1564.00n {vdd} 1564.50n 0 1658.50n 0 1659.00n {vdd} 1759.31n {vdd} 1759.81n 0 1853.81n 0 1854.31n {vdd} 1954.62n {vdd} 1955.12n 0 2049.12n 0 2049.62n {vdd} 2149.94n {vdd} 2150.44n 0 2244.44n 0 2244.94n {vdd} 2345.25n {vdd} 2345.75n 0 2439.75n 0 2440.25n {vdd} 2540.56n {vdd} 2541.06n 0 2635.06n 0 2635.56n {vdd})
rp1b p1bs p1b 100
vp1e p1es 0 pwl(0.00n 0 1.50n 0 2.00n {vdd} 94.50n {vdd} 95.00n 0 196.81n 0 197.31n {vdd} 289.81n {vdd} 290.31n 0 392.12n 0 392.62n {vdd} 485.12n {vdd} 485.62n 0 587.44n 0 587.94n {vdd} 680.44n {vdd} 680.94n 0 782.75n 0 783.25n {vdd} 875.75n {vdd} 876.25n 0 978.06n 0 978.56n {vdd} 1071.06n {vdd} 1071.56n 0 1173.38n 0 1173.88n {vdd} 1266.38n {vdd} 1266.88n 0 1368.69n 0 1369.19n {vdd} 1461.69n {vdd} 1462.19n 0 1564.00n 0 1564.50n {vdd} 1657.00n {vdd} 1657.50n 0 1759.31n 0 1759.81n {vdd} 1852.31n {vdd} 1852.81n 0 1954.62n 0 1955.12n {vdd} 2047.62n {vdd} 2048.12n 0 2149.94n 0 2150.44n {vdd} 2242.94n {vdd} 2243.44n 0 2345.25n 0 2345.75n {vdd} 2438.25n {vdd} 2438.75n 0 2540.56n 0 2541.06n {vdd} 2633.56n {vdd} 2634.06n 0)
rp1e p1es p1e 100
vp1eb p1ebs 0 pwl(0.00n {vdd} 1.50n {vdd} 2.00n 0 94.50n 0 95.00n {vdd} 196.81n {vdd} 197.31n 0 289.81n 0 290.31n {vdd} 392.12n {vdd} 392.62n 0 485.12n 0 485.62n {vdd} 587.44n {vdd} 587.94n 0 680.44n 0 680.94n {vdd} 782.75n {vdd} 783.25n 0 875.75n 0 876.25n {vdd} 978.06n {vdd} 978.56n 0 1071.06n 0 1071.56n {vdd} 1173.38n {vdd} 1173.88n 0 1266.38n 0 1266.88n {vdd} 1368.69n {vdd} 1369.19n 0 1461.69n 0 1462.19n {vdd} 1564.00n {vdd} 1564.50n 0 1657.00n 0 1657.50n {vdd} 1759.31n {vdd} 1759.81n 0 1852.31n 0 1852.81n {vdd} 1954.62n {vdd} 1955.12n 0 2047.62n 0 2048.12n {vdd} 2149.94n {vdd} 2150.44n 0 2242.94n 0 2243.44n {vdd} 2345.25n {vdd} 2345.75n 0 2438.25n 0 2438.75n {vdd} 2540.56n {vdd} 2541.06n 0 2633.56n 0 2634.06n {vdd})
rp1eb p1ebs p1eb 100
vp2 p2s 0 pwl(0.00n 0 99.00n 0 99.50n {vdd} 193.80n {vdd} 194.30n 0 294.31n 0 294.81n {vdd} 389.11n {vdd} 389.61n 0 489.62n 0 490.12n {vdd} 584.42n {vdd} 584.92n 0 684.94n 0 685.44n {vdd} 779.74n {vdd} 780.24n 0 880.25n 0 880.75n {vdd} 975.05n {vdd} 975.55n 0 1075.56n 0 1076.06n {vdd} 1170.36n {vdd} 1170.86n 0 1270.88n 0 1271.38n {vdd} 1365.67n {vdd} 1366.17n 0 1466.19n 0 1466.69n {vdd} 1560.99n {vdd} 1561.49n 0 1661.50n 0 1662.00n {vdd} 1756.30n {vdd} 1756.80n 0 1856.81n 0 1857.31n {vdd} 1951.61n {vdd} 1952.11n 0 2052.12n 0 2052.62n {vdd} 2146.93n {vdd} 2147.43n 0 2247.44n 0 2247.94n {vdd} 2342.24n {vdd} 2342.74n 0 2442.75n 0 2443.25n {vdd} 2537.55n {vdd} 2538.05n 0 2638.06n 0 2638.56n {vdd} 3132.86n {vdd} 3133.36n 0)
rp2 p2s p2 100
vp2b p2bs 0 pwl(0.00n {vdd} 99.00n {vdd} 99.50n 0 193.80n 0 194.30n {vdd} 294.31n {vdd} 294.81n 0 389.11n 0 389.61n {vdd} 489.62n {vdd} 490.12n 0 584.42n 0 584.92n {vdd} 684.94n {vdd} 685.44n 0 779.74n 0 780.24n {vdd} 880.25n {vdd} 880.75n 0 975.05n 0 975.55n {vdd} 1075.56n {vdd} 1076.06n 0 1170.36n 0 1170.86n {vdd} 1270.88n {vdd} 1271.38n 0 1365.67n 0 1366.17n {vdd} 1466.19n {vdd} 1466.69n 0 1560.99n 0 1561.49n {vdd} 1661.50n {vdd} 1662.00n 0 1756.30n 0 1756.80n {vdd} 1856.81n {vdd} 1857.31n 0 1951.61n 0 1952.11n {vdd} 2052.12n {vdd} 2052.62n 0 2146.93n 0 2147.43n {vdd} 2247.44n {vdd} 2247.94n 0 2342.24n 0 2342.74n {vdd} 2442.75n {vdd} 2443.25n 0 2537.55n 0 2538.05n {vdd} 2638.06n {vdd} 2638.56n 0 3132.86n 0 3133.36n {vdd})
rp2b p2bs p2b 100
vp2e p2es 0 pwl(0.00n 0 99.00n 0 99.50n {vdd} 192.30n {vdd} 192.80n 0 294.31n 0 294.81n {vdd} 387.61n {vdd} 388.11n 0 489.62n 0 490.12n {vdd} 582.92n {vdd} 583.42n 0 684.94n 0 685.44n {vdd} 778.24n {vdd} 778.74n 0 880.25n 0 880.75n {vdd} 973.55n {vdd} 974.05n 0 1075.56n 0 1076.06n {vdd} 1168.86n {vdd} 1169.36n 0 1270.88n 0 1271.38n {vdd} 1364.17n {vdd} 1364.67n 0 1466.19n 0 1466.69n {vdd} 1559.49n {vdd} 1559.99n 0 1661.50n 0 1662.00n {vdd} 1754.80n {vdd} 1755.30n 0 1856.81n 0 1857.31n {vdd} 1950.11n {vdd} 1950.61n 0 2052.12n 0 2052.62n {vdd} 2145.43n {vdd} 2145.93n 0 2247.44n 0 2247.94n {vdd} 2340.74n {vdd} 2341.24n 0 2442.75n 0 2443.25n {vdd} 2536.05n {vdd} 2536.55n 0 2638.06n 0 2638.56n {vdd} 3131.36n {vdd} 3131.86n 0)
rp2e p2es p2e 100
vp2eb p2ebs 0 pwl(0.00n {vdd} 99.00n {vdd} 99.50n 0 192.30n 0 192.80n {vdd} 294.31n {vdd} 294.81n 0 387.61n 0 388.11n {vdd} 489.62n {vdd} 490.12n 0 582.92n 0 583.42n {vdd} 684.94n {vdd} 685.44n 0 778.24n 0 778.74n {vdd} 880.25n {vdd} 880.75n 0 973.55n 0 974.05n {vdd} 1075.56n {vdd} 1076.06n 0 1168.86n 0 1169.36n {vdd} 1270.88n {vdd} 1271.38n 0 1364.17n 0 1364.67n {vdd} 1466.19n {vdd} 1466.69n 0 1559.49n 0 1559.99n {vdd} 1661.50n {vdd} 1662.00n 0 1754.80n 0 1755.30n {vdd} 1856.81n {vdd} 1857.31n 0 1950.11n 0 1950.61n {vdd} 2052.12n {vdd} 2052.62n 0 2145.43n 0 2145.93n {vdd} 2247.44n {vdd} 2247.94n 0 2340.74n 0 2341.24n {vdd} 2442.75n {vdd} 2443.25n 0 2536.05n 0 2536.55n {vdd} 2638.06n {vdd} 2638.56n 0 3131.36n 0 3131.86n {vdd})
rp2eb p2ebs p2eb 100
vdp dps 0 pwl(0.00n 0 101.50n 0 102.00n {vdd} 196.81n {vdd} 197.31n 0 296.81n 0 297.31n {vdd} 392.12n {vdd} 392.62n 0 492.12n 0 492.62n {vdd} 587.44n {vdd} 587.94n 0 687.44n 0 687.94n {vdd} 782.75n {vdd} 783.25n 0 882.75n 0 883.25n {vdd} 978.06n {vdd} 978.56n 0 1078.06n 0 1078.56n {vdd} 1173.38n {vdd} 1173.88n 0 1273.38n 0 1273.88n {vdd} 1368.69n {vdd} 1369.19n 0 1468.69n 0 1469.19n {vdd} 1564.00n {vdd} 1564.50n 0 1664.00n 0 1664.50n {vdd} 1759.31n {vdd} 1759.81n 0 1859.31n 0 1859.81n {vdd} 1954.62n {vdd} 1955.12n 0 2054.62n 0 2055.12n {vdd} 2149.94n {vdd} 2150.44n 0 2249.94n 0 2250.44n {vdd} 2345.25n {vdd} 2345.75n 0 2445.25n 0 2445.75n {vdd} 2540.56n {vdd} 2541.06n 0)
rdp dps dp 100
vdm dms 0 pwl(0.00n 0 2640.56n 0 2641.06n {vdd} 3135.88n {vdd} 3136.38n 0)
rdm dms dm 100

* logic: enable at 20 ns, reset for 12 clocks with dp as a comparator would
* give at v1 = 0, so that cs refreshes the summing-node common mode
ven ens 0 pwl(0 0 20n 0 20.5n {vdd})
ren ens en 100
vrst rsts 0 pwl(0 {vdd} 2343.75n {vdd} 2344.25n 0)
rrst rsts rst 100
vcal cals 0 0
rcal cals cal 100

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


.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear
.save v(outp) v(outm)

.control
tran 0.2n 3131.86n 0 0.2n
let v1 = v(outp) - v(outm)
meas tran vstart find v1 at=2640.56n
meas tran vfinal find v1 at=3130.86n
let err = abs(v1 - vfinal)
meas tran tlast when err=0.5m fall=last to=3130.86n
let step = vfinal - vstart
echo "step_v = $&step"
if (step > 0.45) & (step < 0.55) & (tlast > 2.6406e-06)
  let settle_ns = (tlast - 2.6406e-06) * 1e9
  echo "settle_ns = $&settle_ns"
else
  echo "integ1_step: step or settling measurement out of range"
end
.endc
.end
