kickback: step on the stage-1 outputs when the comparator strobes
* two equal stage-1 integrators, each read by its own comparator. The second
* comparator's strobe is held low, so its latch never regenerates, and both
* integrators take their DAC from the first comparator's decisions. The two
* outputs then differ only by what the regenerating latch kicks back onto v1.
* The stage-2 sampling capacitor is left off v1, so the kick reads high.

.param per=195.3125n
.param tr=0.5n
.param vin=0.08
.csparam per={per}
.csparam half={vdd/2}
.csparam fs={1.3 - 0.5}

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
vrp0 vrp0 0 1.3
rrp vrp0 vrefp 50
crp vrefp 0 100p
vrn0 vrn0 0 0.5
rrn vrn0 vrefn 50
crn vrefn 0 100p

* input 0.1 FS, through the source impedance, one per copy
vinp0 vinp0 0 {0.9 + vin / 2}
vinm0 vinm0 0 {0.9 - vin / 2}
rinp vinp0 vinp 500
cinp vinp 0 20p
rinm vinm0 vinm 500
cinm vinm 0 20p
rinp2 vinp0 vinp2 500
cinp2 vinp2 0 20p
rinm2 vinm0 vinm2 500
cinm2 vinm2 0 20p

* clock, enable at 20 ns, reset for 6 clocks, calibration and dither off
vclk clks 0 pulse(0 {vdd} {2 * per} {tr} {tr} {per / 2 - tr} {per})
rclk clks clk 100
ven ens 0 pwl(0 0 20n 0 20.5n {vdd})
ren ens en 100
vrst rsts 0 pwl(0 {vdd} {6 * per} {vdd} {6 * per + tr} 0)
rrst rsts rst 100
vlow lows 0 0
rlow lows low 100

xbias ibias en vbn vbnc vbp vbpc vddb vss gleak_bias
xclk clk en p1 p1b p1e p1eb p2 p2b p2e p2eb strb vdd vss gleak_clkgen

xint vinp vinm vcm vcmi vrefp vrefn v1p v1m p1 p1b p1e p1eb p2 p2b p2e p2eb d db low rst en
+ vbn vbnc vbp vbpc vdd vss gleak_integ1
xcmp v1p v1m low low p1e p1eb strb en vcm vrefp vrefn vbn vbp d db y vdd vss gleak_comp

xint2 vinp2 vinm2 vcm vcmi vrefp vrefn v1p2 v1m2 p1 p1b p1e p1eb p2 p2b p2e p2eb d db low rst en
+ vbn vbnc vbp vbpc vdd vss gleak_integ1
xcmp2 v1p2 v1m2 low low p1e p1eb low en vcm vrefp vrefn vbn vbp d2 db2 y2 vdd vss gleak_comp

.option klu reltol=1e-4 abstol=1e-13 vntol=1e-7
.save v(v1p) v(v1m) v(v1p2) v(v1m2) v(strb) v(p1e)

.control
tran 0.1n 2.8u 0 0.5n
let kick = abs(v(v1p) - v(v1m) - v(v1p2) + v(v1m2))

* clocks 7 to 12: the largest difference within 5 ns of the strobe, and what
* is left of it at the next sampling instant
let kick_peak = 0
let kick_left = 0
let measured = 0
let k = 7
while k <= 12
  let tstrobe = -1
  let tsample = -1
  meas tran tstrobe when v(strb)=$&half rise=$&k
  * the clock generator gives one strobe at wake before the first phi1
  meas tran tsample when v(p1e)=$&half fall=$&k
  if (tstrobe > 0) & (tsample > tstrobe) & (tsample < tstrobe + per)
    let tend = tstrobe + 5n
    meas tran peak max kick from=$&tstrobe to=$&tend
    meas tran left find kick at=$&tsample
    let kick_peak = max(kick_peak, peak)
    let kick_left = max(kick_left, left)
    let measured = measured + 1
  end
  let k = k + 1
end

if measured = 6
  let kickback_fs = kick_peak / fs
  let kickback_left_fs = kick_left / fs
  echo "kickback_fs = $&kickback_fs"
  echo "kickback_left_fs = $&kickback_left_fs"
else
  echo "kickback: strobe or sampling instant not found"
end
.endc
.end
