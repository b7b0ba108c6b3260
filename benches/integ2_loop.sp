integ2_loop: stage-2 integrator loop gain and phase margin in phi2
* Operating point: a clocked transient with the integrator held in reset
* settles the sc cmfb.  Its control node and the summing nodes are then held
* for the ac analysis by sources through 1 Gohm, with the clocks at their dc
* values (phi2, y1 = y2 = +1).  The cmfb hold voltage is trimmed by bisection
* until the output common mode equals that of the transient.
* Loop gain is the return ratio of the input pair's transconductance.  Two
* ac runs are made: a differential reference excitation (vref drives the
* summing nodes through cd21 and cd22) and a differential current i into the outputs.
* Run 1 gives a = -vo/vs = (gm - s.cf)/(yo + s.cf), run 2 gives the
* feedback factor b = vs/vo and the output impedance z of a half circuit, where
* 1/z = (yo + s.cf)(1 + a.b).  With cf from the kit's mim model (4 units)
* the return ratio is T = b.gm/(yo + s.cf.(1 - b)), free of the cf
* feedforward, which is not part of the loop.

.param per=195.3125n
.param tr=0.5n
* supplies and references
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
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
vrp0 vrp0 0 dc 1.3 ac 0
rrp vrp0 vrefp 50
crp vrefp 0 100p
vrn0 vrn0 0 dc 0.5 ac 0
rrn vrn0 vrefn 50
crn vrefn 0 100p


* stage-1 output at common mode through the source impedance
rinp vcm0 vinp 500
cinp vinp 0 20p
rinm vcm0 vinm 500
cinm vinm 0 20p

* clocks as in operation for the transient; dc values give the phi2 state
vp1 p1s 0 dc 0 pulse(0 {vdd} 1.5n {tr} {tr} 94n {per})
vp1b p1bs 0 dc {vdd} pulse({vdd} 0 1.5n {tr} {tr} 94n {per})
vp1e p1es 0 dc 0 pulse(0 {vdd} 1.5n {tr} {tr} 92.5n {per})
vp1eb p1ebs 0 dc {vdd} pulse({vdd} 0 1.5n {tr} {tr} 92.5n {per})
vp2 p2s 0 dc {vdd} pulse(0 {vdd} 99n {tr} {tr} 94.3n {per})
vp2b p2bs 0 dc 0 pulse({vdd} 0 99n {tr} {tr} 94.3n {per})
vp2e p2es 0 dc {vdd} pulse(0 {vdd} 99n {tr} {tr} 92.8n {per})
vp2eb p2ebs 0 dc 0 pulse({vdd} 0 99n {tr} {tr} 92.8n {per})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100

* logic: enable at 20 ns, reset held through the transient, d1p and d2p in
* every phi2 so that the dac caps refresh the summing-node common mode
ven ens 0 dc {vdd} pwl(0 0 20n 0 20.5n {vdd})
ren ens en 100
vrst rsts 0 dc 0 pwl(0 {vdd} 1 {vdd})
rrst rsts rst 100
vd1p d1ps 0 dc {vdd} pulse(0 {vdd} 101.5n {tr} {tr} {per-101n} {per})
rd1p d1ps d1p 100
vd2p d2ps 0 dc {vdd} pulse(0 {vdd} 101.5n {tr} {tr} {per-101n} {per})
rd2p d2ps d2p 100
vdm dms 0 0
rd1m dms d1m 100
rd2m dms d2m 100

xbias ibias en vbn vbnc vbp vbpc vddb vss gleak_bias
xdut vinp vinm vcm vcmi vrefp vrefn outp outm p1 p1b p1e p1eb p2 p2b p2e p2eb d1p d1m d2p d2m rst en
+ vbn vbnc vbp vbpc vdd vss gleak_integ2

* operating-point holds and output excitation
vhc hc 0 0
* cf of the kit's mim model, read back for the return ratio
vcf cfval 0 {4 * (11.18 + sw_cap_mim_dw * 1e6) * (11.18 + sw_cap_mim_dw * 1e6) * sw_cap_mim_ca}
rhc hc xdut.cmc 1e9
vhsp hsp 0 0
rhsp hsp xdut.sp 1e9
vhsm hsm 0 0
rhsm hsm xdut.sm 1e9
iexp 0 outp dc 0 ac 0
iexm 0 outm dc 0 ac 0

* load: comparator 2 input
xccp outp vss sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1 m=1
xccm outm vss sky130_fd_pr__cap_mim_m3_1 W=3.87 L=3.87 MF=1 m=1

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear
.save i(vdd) v(cfval) v(outp) v(outm) v(xdut.cmc) v(xdut.sp) v(xdut.sm) v(vbn) v(vbp) v(vbnc) v(vbpc) v(xdut.tail) v(xdut.fp) v(xdut.up)

.control
tran 0.5n 2734.3750n 0 0.5n
let tend = 2729.0625n
meas tran cmc find v(xdut.cmc) at=$&tend
meas tran vsp find v(xdut.sp) at=$&tend
meas tran vsm find v(xdut.sm) at=$&tend
let vocm = (v(outp) + v(outm)) / 2
meas tran vocm_tran find vocm at=$&tend
set vocm_target = "$&vocm_tran"
set hold = "$&cmc"
alter vhc dc = $hold
alter vhsp dc = $&vsp
alter vhsm dc = $&vsm

* trim the cmfb hold by bisection until the output common mode matches
* the transient (the output common mode falls as the hold rises)
let lo = cmc - 0.1
let hi = cmc + 0.1
set lo = "$&lo"
set hi = "$&hi"
repeat 24
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vhc dc = $mid
  op
  let err = (v(outp) + v(outm)) / 2 - $vocm_target
  if err > 0
    set lo = $mid
  else
    set hi = $mid
  end
end
op
let vocm_op = (v(outp) + v(outm)) / 2
let vdiff_op = v(outp) - v(outm)
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
let cf = v(cfval)
set cfv = "$&cf"
echo "cf_pf = $&cf"
echo "vocm_target = $vocm_target"
let cm_offset_mv = 1000 * ($vocm_target - 0.9)
echo "cm_offset_mv = $&cm_offset_mv"
echo "vocm_op = $&vocm_op"
echo "vdiff_op = $&vdiff_op"

* run 1: reference excitation
alter vrp0 ac = 0.5
alter vrn0 ac = 0.5
alter @vrn0[acphase] = 180
ac dec 40 10k 3g
let vo1 = v(outp) - v(outm)
let vs1 = v(xdut.sp) - v(xdut.sm)
let ota = -vo1 / vs1
set first = $curplot

* run 2: current into the outputs
alter vrp0 ac = 0
alter vrn0 ac = 0
alter iexp ac = 1u
alter iexm ac = 1u
alter @iexm[acphase] = 180
ac dec 40 10k 3g
let vo2 = v(outp) - v(outm)
let vs2 = v(xdut.sp) - v(xdut.sm)
let beta = vs2 / vo2
let yx = (2u / vo2) / (1 + beta * {$first}.ota)
let gx = {$first}.ota * yx
let scf = j(2 * pi * frequency) * $cfv
let loop = beta * (gx + scf) / (yx - scf * beta)
let loopmag = mag(loop)
let loopph = 180 / pi * cph(loop)
let lfgain = db(loop[0])
let betalf = mag(beta[0])
let alf = db({$first}.ota[0])
echo "beta_lf = $&betalf"
echo "ota_lf_db = $&alf"
echo "loop_lf_db = $&lfgain"
meas ac ugf when loopmag=1 fall=1
if ugf > 0
  meas ac phu find loopph at=ugf
  let pm_deg = 180 + phu
  let aph = 180 / pi * cph({$first}.ota)
  let bph = 180 / pi * cph(beta)
  meas ac aphu find aph at=ugf
  meas ac bphu find bph at=ugf
  let ugf_mhz = ugf / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "integ2_loop: no unity-gain crossing"
end
.endc
.end
