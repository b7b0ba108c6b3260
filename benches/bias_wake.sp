bias_wake: gleak_bias alone, wake-up into the gates that it drives in gleak_mod
* each output is loaded by the gates it drives in the modulator, copied as MOS
* capacitors of the same kind, width, length and fingers with drain, source and
* body on their rail.  An inverted channel under the whole gate gives more than
* the two thirds of Cox W L that a saturated mirror shows, so the load errs high.
* Wiring outside the cell is left out.  Settling is timed as in bias_settle.

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vrail rail 0 {vdd}
ibias rail ibias 10u
rbias rail ibias 10meg

ven ens 0 pwl(0 0 200n 0 200.5n {vdd})
ren ens en 100

xbias ibias en vbn vbnc vbp vbpc vddb vss gleak_bias

* stage-1 sinks and cascodes, stage-2 sinks and cascodes, comparator tails
xsnk1p vss vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xsnk1m vss vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xsnk2p vss vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xsnk2m vss vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xtailc1 vss vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xtailc2 vss vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcn1p vss vbnc vss vss sky130_fd_pr__nfet_01v8 L=0.2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xcn1m vss vbnc vss vss sky130_fd_pr__nfet_01v8 L=0.2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xcn2p vss vbnc vss vss sky130_fd_pr__nfet_01v8 L=0.17 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 mult=1 m=1
xcn2m vss vbnc vss vss sky130_fd_pr__nfet_01v8 L=0.17 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 mult=1 m=1
* stage-1 and stage-2 tails, PMOS cascodes
xtail1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xtail2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xcp1p vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcp1m vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcp2p vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xcp2m vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
.save v(vbn) v(vbnc) v(vbp) v(vbpc) i(vddb)

.control
tran 1n 3u 0 2n
meas tran idd_on avg i(vddb) from=2.9u to=3u
let bias_idd_ua = -idd_on * 1e6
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
  echo "bias_wake: no settling measured"
end
.endc
.end
