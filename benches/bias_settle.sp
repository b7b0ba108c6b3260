bias_settle: gleak_bias wake-up into both integrators and both comparators, and its supply current
* EN rises at 200 ns with the clocks stopped (every switch open), so the bias
* lines see only the ota and preamp gates.  Each output is timed to the last
* moment it leaves a 10 mV band around its value at 3 us.  The bias cell has a
* supply of its own, so its current is read alone, in power-down before EN
* rises and active at the end.

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vrail rail 0 {vdd}
ibias rail ibias 10u
rbias rail ibias 10meg
vcm vcm0 0 0.9
rcm vcm0 vcm 50
ccm vcm 0 100p
vcmi vcmi0 0 0.5
rcmi vcmi0 vcmi 50
ccmi vcmi 0 100p
vrp vrp0 0 1.3
rrp vrp0 vrefp 50
crp vrefp 0 100p
vrn vrn0 0 0.5
rrn vrn0 vrefn 50
crn vrefn 0 100p

* clocks stopped: phases low, complements high
vlo lo 0 0
vhi hi 0 {vdd}
rlo lo low 100
rhi hi high 100

ven ens 0 pwl(0 0 200n 0 200.5n {vdd})
ren ens en 100

xbias ibias en vbn vbnc vbp vbpc vddb vss gleak_bias
x1 vcm vcm vcm vcmi vrefp vrefn o1p o1m low high low high low high low high low low low low en
+ vbn vbnc vbp vbpc vdd vss gleak_integ1
x2 vcm vcm vcm vcmi vrefp vrefn o2p o2m low high low high low high low high low low low low low en
+ vbn vbnc vbp vbpc vdd vss gleak_integ2
xc1 vcm vcm low low low high low en vcm vrefp vrefn vbn vbp d1 d1b y1 vdd vss gleak_comp
xc2 vcm vcm low low low high low en vcm vrefp vrefn vbn vbp d2 d2b y2 vdd vss gleak_comp

.option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
.save v(vbn) v(vbnc) v(vbp) v(vbpc) i(vddb)

.control
tran 1n 3u 0 2n
meas tran idd_off avg i(vddb) from=100n to=190n
meas tran idd_on avg i(vddb) from=2.9u to=3u
let bias_off_ua = -idd_off * 1e6
let bias_idd_ua = -idd_on * 1e6
echo "bias_off_ua = $&bias_off_ua"
echo "bias_idd_ua = $&bias_idd_ua"

set worst = 0
foreach node vbn vbnc vbp vbpc
  meas tran fin find v($node) at=3u
  let err = abs(v($node) - fin)
  * a failed measure keeps its old value, so a miss reads as 1 s and fails
  let tout = 1
  meas tran tout when err=10m fall=last
  let t_us = (tout - 200n) * 1e6
  echo "{$node}_settle_us = $&t_us"
  if t_us > $worst
    set worst = "$&t_us"
  end
end
if $worst > 0
  echo "settle_us = $worst"
else
  echo "bias_settle: no settling measured"
end
.endc
.end
