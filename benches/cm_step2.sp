cm_step2: stage-2 CMFB refresh after a charge step on the control node

.param per=195.3125n
.param tr=0.5n
* 4 clocks after reset, 10 ns into phi2, so that the continuous loop has
* answered by the end of that phi2
.param tstep={16 * per + 110n}
.param vkick=0.115

* supplies and references
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vrail rail 0 {vdd}
ibias rail ibias 10u
rbias rail ibias 10meg
ibias2 rail ibias2 10u
rbias2 rail ibias2 10meg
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

* stage-1 output at common mode through the source impedance, one per copy
rinp vcm0 vinp 500
cinp vinp 0 20p
rinm vcm0 vinm 500
cinm vinm 0 20p
rinp2 vcm0 vinp2 500
cinp2 vinp2 0 20p
rinm2 vcm0 vinm2 500
cinm2 vinm2 0 20p

* clocks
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

* logic: enable at 20 ns, reset for 12 clocks, then the p and m decisions
* of both stages in turn as a zero input gives
ven ens 0 pwl(0 0 20n 0 20.5n {vdd})
ren ens en 100
vrst rsts 0 pwl(0 {vdd} {12 * per} {vdd} {12 * per + tr} 0)
rrst rsts rst 100
vdp dps 0 pulse(0 {vdd} 101.5n {tr} {tr} {per - 101n} {2 * per})
rd1p dps d1p 100
rd2p dps d2p 100
vdm dms 0 pulse(0 {vdd} {per + 101.5n} {tr} {tr} {per - 101n} {2 * per})
rd1m dms d1m 100
rd2m dms d2m 100

* two equal copies, the second one only for reference
xbias ibias en vbn vbnc vbp vbpc vddb vss gleak_bias
xdut vinp vinm vcm vcmi vrefp vrefn outp outm p1 p1b p1e p1eb p2 p2b p2e p2eb d1p d1m d2p d2m rst en
+ vbn vbnc vbp vbpc vdd vss gleak_integ2
xbias2 ibias2 en vbn2 vbnc2 vbp2 vbpc2 vddb vss gleak_bias
xref vinp2 vinm2 vcm vcmi vrefp vrefn outp2 outm2 p1 p1b p1e p1eb p2 p2b p2e p2eb d1p d1m d2p d2m rst en
+ vbn2 vbnc2 vbp2 vbpc2 vdd vss gleak_integ2

* charge step onto cmc of the first copy, the reference copy's cap held at the
* same level. the loop holds cmc, so the charge lands on CC and lifts the outputs
* by vkick cb / (2 cc), with cb one CC unit. vkick is 0.115 V, not 0.1 V, because
* the extracted cmc has about 11 fF more to the outputs. that leaves about 45 mV
* on the extraction and 56 mV on the schematic, both well inside 40 to 60 mV
vstep st 0 pwl(0 {vkick} {tstep} {vkick} {tstep + 1n} 0)
rstep st stk 10
vsteady sq 0 {vkick}
rsteady sq sqk 10
xkick stk xdut.cmc sky130_fd_pr__cap_mim_m3_1 W=3.54 L=3.54 MF=1 m=1
xkick2 sqk xref.cmc sky130_fd_pr__cap_mim_m3_1 W=3.54 L=3.54 MF=1 m=1

* load: comparator 2 input
xccp outp vss sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1 m=1
xccm outm vss sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1 m=1
xccp2 outp2 vss sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1 m=1
xccm2 outm2 vss sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1 m=1

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear
.save v(outp) v(outm) v(outp2) v(outm2)

.control
tran 0.5n 5608.75n 0 0.5n
let pr = 195.3125e-9
let ts = 16 * pr + 110e-9

* the copies share the clock ripple, so their difference is the step response
let dcm = (v(outp) + v(outm) - v(outp2) - v(outm2)) / 2

* error at the end of each phi2, just before the next refresh
let tlate = 16 * pr + 185e-9
let tfin = tlate + 11 * pr
meas tran dcm_final find dcm at=$&tfin
let err = vector(11)
let n = 0
while n < 11
  let tn = tlate + n * pr
  meas tran sample find dcm at=$&tn
  let err[n] = sample - dcm_final
  let n = n + 1
end

* last sample at least 1 mV off
let last = -1
let n = 0
while n < 11
  if abs(err[n]) >= 1e-3
    let last = n
  end
  let n = n + 1
end

* undershoot from the first sample on
let below = dcm_final - dcm
meas tran under max below from=$&tlate to=$&tfin

* whole waveform, phi2 bumps included
let away = abs(dcm - dcm_final)
meas tran tlast when away=1m fall=last

if (err[0] > 0.04) & (err[0] < 0.06) & (err[4] > 0) & (last < 10) & (under < err[0])
  let cm_step_mv = err[0] * 1e3
  let cm_decay = (err[4] / err[0]) ^ 0.25
  * 1 mV crossing after that sample, on a log scale
  let next = abs(err[last + 1])
  let cm_settle_clocks = last + ln(abs(err[last]) / 1e-3) / ln(abs(err[last]) / next)
  let cm_overshoot_pct = 100 * max(under, 0) / err[0]
  echo "cm_step_mv = $&cm_step_mv"
  echo "cm_decay = $&cm_decay"
  echo "cm_settle_clocks = $&cm_settle_clocks"
  echo "cm_overshoot_pct = $&cm_overshoot_pct"
else
  echo "cm_step2: step, decay or settling out of range"
end
if (tlast > ts) & (tlast < tfin)
  let cm_wave_clocks = (tlast - ts) / pr
  echo "cm_wave_clocks = $&cm_wave_clocks"
else
  echo "cm_step2: waveform settling out of range"
end
.endc
.end
