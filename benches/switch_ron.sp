switch_ron: worst switch on-resistance times its capacitor, both integrators and the comparator
* Operating points with the clocks and decisions held at dc in each phase.
* A 1 uA test current is forced through one closed switch at a time and the
* voltage across it gives ron at its signal level.  The otas and the
* preamp are biased off and every floating node is held through 1 Gohm, so
* the test current has no other path.  Each ron is multiplied by the
* capacitor that the switch charges (mim units from the kit's model, plus
* wire and gate loads), and the largest product is printed.  The two
* comparators are the same cell, so one instance stands for both.

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.9
vcmi vcmi 0 0.5
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vinp vinp 0 0.9
vinm vinm 0 0.9

* bias at its off levels
vbn vbn 0 0
vbnc vbnc 0 0
vbp vbp 0 {vdd}
vbpc vbpc 0 {vdd}

* clocks and logic, set per phase below
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 0
vp2eb p2eb 0 {vdd}
vdp dp 0 0
vdm dm 0 0
vcal cal 0 0
vrst rst 0 0
ven en 0 {vdd}
vden den 0 0
vdith dith 0 0
vstrb strb 0 0

x1 vinp vinm vcm vcmi vrefp vrefn o1p o1m p1 p1b p1e p1eb p2 p2b p2e p2eb dp dm cal rst en
+ vbn vbnc vbp vbpc vdd vss gleak_integ1
x2 vinp vinm vcm vcmi vrefp vrefn o2p o2m p1 p1b p1e p1eb p2 p2b p2e p2eb dp dm dp dm rst en
+ vbn vbnc vbp vbpc vdd vss gleak_integ2
x3 vinp vinm dith den p1e p1eb strb en vcm vrefp vrefn vbn vbp d db y vdd vss gleak_comp

* holds for the floating nodes; cmc is held off except while its switch is measured
vhold1 h1 0 0.5
vhold2 h2 0 0.9
vhold3 h3 0 {vdd}

rx1sp h1 x1.sp 1e9
rx1sm h1 x1.sm 1e9
rx1outp h2 o1p 1e9
rx1outm h2 o1m 1e9
rx1cmc h3 x1.cmc 1e9
rx2sp h1 x2.sp 1e9
rx2sm h1 x2.sm 1e9
rx2outp h2 o2p 1e9
rx2outm h2 o2m 1e9
rx2cmc h3 x2.cmc 1e9
rx3hp h2 x3.hp 1e9
rx3hm h2 x3.hm 1e9

* test currents, switched on one at a time
ibp1 0 x1.bp 0
itp1 0 x1.tp 0
its1 x1.sp x1.tp 0
irs1 x1.sm x1.sp 0
iro1 o1m o1p 0
ica1 0 x1.bcalp 0
iao1 o1p x1.rap 0
ibc1 x1.cmc x1.rbp 0
iav1 0 x1.rap 0
ibv1 0 x1.rbp 0
ibp2 0 x2.bp 0
id2 0 x2.d1pn 0
id22 0 x2.d2pn 0
itp2 0 x2.tp 0
its2 x2.sp x2.tp 0
irs2 x2.sm x2.sp 0
iro2 o2m o2p 0
iao2 o2p x2.rap 0
ibc2 x2.cmc x2.rbp 0
iav2 0 x2.rap 0
ibv2 0 x2.rbp 0
ihp3 0 x3.hp 0
ipp3 0 x3.plp 0
ipm3 0 x3.plm 0

* mim units of the kit's model: sampling, CMFB of each stage, CAL, comparator hold
* and dither. The comparator's hold node adds 30 fF of extracted wiring and about
* 35 fF of preamp gate (65f below), and its dither plate 23 fF of wiring (25f)
vunit unit 0 {(11.18 + sw_cap_mim_dw * 1e6) * (11.18 + sw_cap_mim_dw * 1e6) * sw_cap_mim_ca}
vunitr1 unitr1 0 {(5 + sw_cap_mim_dw * 1e6) * (5 + sw_cap_mim_dw * 1e6) * sw_cap_mim_ca}
vunitr2 unitr2 0 {(3.54 + sw_cap_mim_dw * 1e6) * (3.54 + sw_cap_mim_dw * 1e6) * sw_cap_mim_ca}
vunitcal unitcal 0 {(2.24 + sw_cap_mim_dw * 1e6) * (2.24 + sw_cap_mim_dw * 1e6) * sw_cap_mim_ca}
vunith unith 0 {(2.4 + sw_cap_mim_dw * 1e6) * (2.4 + sw_cap_mim_dw * 1e6) * sw_cap_mim_ca}
vunitd unitd 0 {(3.5 + sw_cap_mim_dw * 1e6) * (3.5 + sw_cap_mim_dw * 1e6) * sw_cap_mim_ca}

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
op
let vd = v(vdd)
set vd = "$&vd"
let cu = v(unit)
set cu = "$&cu"
let cr1 = v(unitr1)
set cr1 = "$&cr1"
let cr2 = v(unitr2)
set cr2 = "$&cr2"
let ccal = v(unitcal)
set ccal = "$&ccal"
let ch = v(unith)
set ch = "$&ch"
let cd = v(unitd)
set cd = "$&cd"
set worst = 0

* phi1, input, top-plate and comparator track switches at the input levels
alter vp1 dc = $vd
alter vp1b dc = 0
alter vp1e dc = $vd
alter vp1eb dc = 0
alter vinp dc = 0.6
alter ibp1 dc = 1u
op
let r = (v(x1.bp) - v(vinp)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "in1_60_ohm = $&r"
alter ibp1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibp2 dc = 1u
op
let r = (v(x2.bp) - v(vinp)) / 1u
let rc = r * (2 * $cu + 5f) * 1e9
echo "in2_60_ohm = $&r"
alter ibp2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ihp3 dc = 1u
op
let r = (v(x3.hp) - v(vinp)) / 1u
let rc = r * (2 * $ch + $cd + 65f) * 1e9
echo "track_60_ohm = $&r"
alter ihp3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vinp dc = 0.75
alter ibp1 dc = 1u
op
let r = (v(x1.bp) - v(vinp)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "in1_75_ohm = $&r"
alter ibp1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibp2 dc = 1u
op
let r = (v(x2.bp) - v(vinp)) / 1u
let rc = r * (2 * $cu + 5f) * 1e9
echo "in2_75_ohm = $&r"
alter ibp2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ihp3 dc = 1u
op
let r = (v(x3.hp) - v(vinp)) / 1u
let rc = r * (2 * $ch + $cd + 65f) * 1e9
echo "track_75_ohm = $&r"
alter ihp3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vinp dc = 0.9
alter ibp1 dc = 1u
op
let r = (v(x1.bp) - v(vinp)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "in1_90_ohm = $&r"
alter ibp1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibp2 dc = 1u
op
let r = (v(x2.bp) - v(vinp)) / 1u
let rc = r * (2 * $cu + 5f) * 1e9
echo "in2_90_ohm = $&r"
alter ibp2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ihp3 dc = 1u
op
let r = (v(x3.hp) - v(vinp)) / 1u
let rc = r * (2 * $ch + $cd + 65f) * 1e9
echo "track_90_ohm = $&r"
alter ihp3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vinp dc = 1.05
alter ibp1 dc = 1u
op
let r = (v(x1.bp) - v(vinp)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "in1_105_ohm = $&r"
alter ibp1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibp2 dc = 1u
op
let r = (v(x2.bp) - v(vinp)) / 1u
let rc = r * (2 * $cu + 5f) * 1e9
echo "in2_105_ohm = $&r"
alter ibp2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ihp3 dc = 1u
op
let r = (v(x3.hp) - v(vinp)) / 1u
let rc = r * (2 * $ch + $cd + 65f) * 1e9
echo "track_105_ohm = $&r"
alter ihp3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vinp dc = 1.2
alter ibp1 dc = 1u
op
let r = (v(x1.bp) - v(vinp)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "in1_120_ohm = $&r"
alter ibp1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibp2 dc = 1u
op
let r = (v(x2.bp) - v(vinp)) / 1u
let rc = r * (2 * $cu + 5f) * 1e9
echo "in2_120_ohm = $&r"
alter ibp2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ihp3 dc = 1u
op
let r = (v(x3.hp) - v(vinp)) / 1u
let rc = r * (2 * $ch + $cd + 65f) * 1e9
echo "track_120_ohm = $&r"
alter ihp3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vinp dc = 0.9
alter itp1 dc = 1u
op
let r = (v(x1.tp) - v(vcmi)) / 1u
let rc = r * (4 * $cu + 15f) * 1e9
echo "topv1_ohm = $&r"
alter itp1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter itp2 dc = 1u
op
let r = (v(x2.tp) - v(vcmi)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "topv2_ohm = $&r"
alter itp2 dc = 0
if rc > $worst
  set worst = "$&rc"
end

* phi1, stage-2 Cd plates and the comparator's dither plates at vcm
alter id2 dc = 1u
op
let r = (v(x2.d1pn) - v(vcm)) / 1u
let rc = r * ($cu + 5f) * 1e9
echo "vcmd1_ohm = $&r"
alter id2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter id22 dc = 1u
op
let r = (v(x2.d2pn) - v(vcm)) / 1u
let rc = r * ($cu + 5f) * 1e9
echo "vcmd2_ohm = $&r"
alter id22 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ipp3 dc = 1u
op
let r = (v(x3.plp) - v(vcm)) / 1u
let rc = r * ($cd + 25f) * 1e9
echo "dithvp_ohm = $&r"
alter ipp3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ipm3 dc = 1u
op
let r = (v(x3.plm) - v(vcm)) / 1u
let rc = r * ($cd + 25f) * 1e9
echo "dithvm_ohm = $&r"
alter ipm3 dc = 0
if rc > $worst
  set worst = "$&rc"
end

* phi1, CMFB sensing caps onto the outputs and onto cmc at their levels
alter vhold2 dc = 0.6
alter iao1 dc = 1u
op
let r = (v(x1.rap) - v(o1p)) / 1u
let rc = r * ($cr1 + 5f) * 1e9
echo "cmout1_60_ohm = $&r"
alter iao1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter iao2 dc = 1u
op
let r = (v(x2.rap) - v(o2p)) / 1u
let rc = r * ($cr2 + 5f) * 1e9
echo "cmout2_60_ohm = $&r"
alter iao2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vhold2 dc = 0.9
alter iao1 dc = 1u
op
let r = (v(x1.rap) - v(o1p)) / 1u
let rc = r * ($cr1 + 5f) * 1e9
echo "cmout1_90_ohm = $&r"
alter iao1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter iao2 dc = 1u
op
let r = (v(x2.rap) - v(o2p)) / 1u
let rc = r * ($cr2 + 5f) * 1e9
echo "cmout2_90_ohm = $&r"
alter iao2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vhold2 dc = 1.2
alter iao1 dc = 1u
op
let r = (v(x1.rap) - v(o1p)) / 1u
let rc = r * ($cr1 + 5f) * 1e9
echo "cmout1_120_ohm = $&r"
alter iao1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter iao2 dc = 1u
op
let r = (v(x2.rap) - v(o2p)) / 1u
let rc = r * ($cr2 + 5f) * 1e9
echo "cmout2_120_ohm = $&r"
alter iao2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vhold2 dc = 0.9
alter vhold3 dc = 0.3
alter ibc1 dc = 1u
op
let r = (v(x1.rbp) - v(x1.cmc)) / 1u
let rc = r * ($cr1 + 5f) * 1e9
echo "cmc1_30_ohm = $&r"
alter ibc1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibc2 dc = 1u
op
let r = (v(x2.rbp) - v(x2.cmc)) / 1u
let rc = r * ($cr2 + 5f) * 1e9
echo "cmc2_30_ohm = $&r"
alter ibc2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vhold3 dc = 0.6
alter ibc1 dc = 1u
op
let r = (v(x1.rbp) - v(x1.cmc)) / 1u
let rc = r * ($cr1 + 5f) * 1e9
echo "cmc1_60_ohm = $&r"
alter ibc1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibc2 dc = 1u
op
let r = (v(x2.rbp) - v(x2.cmc)) / 1u
let rc = r * ($cr2 + 5f) * 1e9
echo "cmc2_60_ohm = $&r"
alter ibc2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vhold3 dc = $vd

* phi1 without cal, CAL plate held at vcm
alter ica1 dc = 1u
op
let r = (v(x1.bcalp) - v(vcm)) / 1u
let rc = r * ($ccal + 5f) * 1e9
echo "calv1_ohm = $&r"
alter ica1 dc = 0
if rc > $worst
  set worst = "$&rc"
end

* phi1 with cal, input select and CAL plate
alter vcal dc = $vd
alter ibp1 dc = 1u
op
let r = (v(x1.bp) - v(vcm)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "cal1_ohm = $&r"
alter ibp1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ica1 dc = 1u
op
let r = (v(x1.bcalp) - v(vrefp)) / 1u
let rc = r * ($ccal + 5f) * 1e9
echo "calr1_ohm = $&r"
alter ica1 dc = 0
if rc > $worst
  set worst = "$&rc"
end

* phi2 with cal, CAL plate back to vcm
alter vp1 dc = 0
alter vp1b dc = $vd
alter vp1e dc = 0
alter vp1eb dc = $vd
alter vp2 dc = $vd
alter vp2b dc = 0
alter vp2e dc = $vd
alter vp2eb dc = 0
alter ica1 dc = 1u
op
let r = (v(x1.bcalp) - v(vcm)) / 1u
let rc = r * ($ccal + 5f) * 1e9
echo "cal2_ohm = $&r"
alter ica1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vcal dc = 0

* phi2, CMFB caps to vcm and to vbp at its levels
alter iav1 dc = 1u
op
let r = (v(x1.rap) - v(vcm)) / 1u
let rc = r * ($cr1 + 5f) * 1e9
echo "cmvcm1_ohm = $&r"
alter iav1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter iav2 dc = 1u
op
let r = (v(x2.rap) - v(vcm)) / 1u
let rc = r * ($cr2 + 5f) * 1e9
echo "cmvcm2_ohm = $&r"
alter iav2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vbp dc = 0.3
alter ibv1 dc = 1u
op
let r = (v(x1.rbp) - v(vbp)) / 1u
let rc = r * ($cr1 + 5f) * 1e9
echo "cmvbp1_30_ohm = $&r"
alter ibv1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibv2 dc = 1u
op
let r = (v(x2.rbp) - v(vbp)) / 1u
let rc = r * ($cr2 + 5f) * 1e9
echo "cmvbp2_30_ohm = $&r"
alter ibv2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vbp dc = 0.6
alter ibv1 dc = 1u
op
let r = (v(x1.rbp) - v(vbp)) / 1u
let rc = r * ($cr1 + 5f) * 1e9
echo "cmvbp1_60_ohm = $&r"
alter ibv1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibv2 dc = 1u
op
let r = (v(x2.rbp) - v(vbp)) / 1u
let rc = r * ($cr2 + 5f) * 1e9
echo "cmvbp2_60_ohm = $&r"
alter ibv2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vbp dc = $vd

* comparator hold with the dither off, then each sign
alter ipp3 dc = 1u
op
let r = (v(x3.plp) - v(vcm)) / 1u
let rc = r * ($cd + 25f) * 1e9
echo "dithvhp_ohm = $&r"
alter ipp3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vden dc = $vd
alter vdith dc = $vd
alter ipp3 dc = 1u
op
let r = (v(x3.plp) - v(vrefp)) / 1u
let rc = r * ($cd + 25f) * 1e9
echo "dithrpp_ohm = $&r"
alter ipp3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ipm3 dc = 1u
op
let r = (v(x3.plm) - v(vrefn)) / 1u
let rc = r * ($cd + 25f) * 1e9
echo "dithrnm_ohm = $&r"
alter ipm3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vdith dc = 0
alter ipp3 dc = 1u
op
let r = (v(x3.plp) - v(vrefn)) / 1u
let rc = r * ($cd + 25f) * 1e9
echo "dithrnp_ohm = $&r"
alter ipp3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ipm3 dc = 1u
op
let r = (v(x3.plm) - v(vrefp)) / 1u
let rc = r * ($cd + 25f) * 1e9
echo "dithrpm_ohm = $&r"
alter ipm3 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vden dc = 0

* phi2 with dp (stage 2: d1p, d2p), references and summing-node switches
alter vdp dc = $vd
alter ibp1 dc = 1u
op
let r = (v(x1.bp) - v(vrefp)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "refp1_ohm = $&r"
alter ibp1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter ibp2 dc = 1u
op
let r = (v(x2.bp) - v(vcm)) / 1u
let rc = r * (2 * $cu + 5f) * 1e9
echo "vcm2_ohm = $&r"
alter ibp2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter id2 dc = 1u
op
let r = (v(x2.d1pn) - v(vrefp)) / 1u
let rc = r * ($cu + 5f) * 1e9
echo "refp2_ohm = $&r"
alter id2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter id22 dc = 1u
op
let r = (v(x2.d2pn) - v(vrefp)) / 1u
let rc = r * ($cu + 5f) * 1e9
echo "refp22_ohm = $&r"
alter id22 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter its1 dc = 1u
op
let r = (v(x1.tp) - v(x1.sp)) / 1u
let rc = r * (4 * $cu + 15f) * 1e9
echo "tops1_ohm = $&r"
alter its1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter its2 dc = 1u
op
let r = (v(x2.tp) - v(x2.sp)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "tops2_ohm = $&r"
alter its2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vdp dc = 0
alter vdm dc = $vd
alter ibp1 dc = 1u
op
let r = (v(x1.bp) - v(vrefn)) / 1u
let rc = r * (4 * $cu + 5f) * 1e9
echo "refn1_ohm = $&r"
alter ibp1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter id2 dc = 1u
op
let r = (v(x2.d1pn) - v(vrefn)) / 1u
let rc = r * ($cu + 5f) * 1e9
echo "refn2_ohm = $&r"
alter id2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter id22 dc = 1u
op
let r = (v(x2.d2pn) - v(vrefn)) / 1u
let rc = r * ($cu + 5f) * 1e9
echo "refn22_ohm = $&r"
alter id22 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter vdm dc = 0

* reset: summing nodes and outputs shorted, cf discharged through both
alter vrst dc = $vd
alter irs1 dc = 1u
op
let r = (v(x1.sp) - v(x1.sm)) / 1u
let rc = r * (8 * $cu) * 1e9
echo "rsts1_ohm = $&r"
alter irs1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter iro1 dc = 1u
op
let r = (v(o1p) - v(o1m)) / 1u
let rc = r * (8 * $cu) * 1e9
echo "rsto1_ohm = $&r"
alter iro1 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter irs2 dc = 1u
op
let r = (v(x2.sp) - v(x2.sm)) / 1u
let rc = r * (4 * $cu) * 1e9
echo "rsts2_ohm = $&r"
alter irs2 dc = 0
if rc > $worst
  set worst = "$&rc"
end
alter iro2 dc = 1u
op
let r = (v(o2p) - v(o2m)) / 1u
let rc = r * (4 * $cu) * 1e9
echo "rsto2_ohm = $&r"
alter iro2 dc = 0
if rc > $worst
  set worst = "$&rc"
end

if $worst > 0
  echo "ron_c_ns = $worst"
else
  echo "switch_ron: no switch measured"
end
.endc
.end
