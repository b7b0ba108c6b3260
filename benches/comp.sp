gleak_comp testbench: decision time and dither threshold shift

.param vcm=0.9 vic=0.9 vrefp=1.3 vrefn=0.5 fs=0.8
.param tfall=2n tedge=0.5n tstrb=1.5n tlow=100n period=195.3125n
.param t1={tfall+20n} t2={t1+period} t3={t2+period} t4={t3+period} htog=0.5m
.options reltol=1e-4 abstol=1e-12 vntol=1e-7 method=gear

* supplies
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* references, common mode and the input common mode
vvcm vcms 0 {vcm}
rvcm vcms vcm 50
cvcm vcm 0 100p
vvrp vrps 0 {vrefp}
rvrp vrps vrefp 50
cvrp vrefp 0 100p
vvrn vrns 0 {vrefn}
rvrn vrns vrefn 50
cvrn vrefn 0 100p
vvic vicn 0 {vic}

* bias units as gleak_bias makes them
ibn 0 vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ibp vbp 0 10u
xbp vbp vbp vaux vaux sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* The inputs see 500 ohm and 20 pF a side, more than the stage-1 OTA output
* impedance. The toggle steps the input by +-1 mV on each clock of the
* decision-time run and is still zero while a threshold is searched.
vinp inps inpt dc {vic}
vtogp inpt 0 pwl(0 0 {t1} 0 {t1+1n} {htog} {t2} {htog} {t2+1n} {-htog} {t3} {-htog} {t3+1n} {htog} {t4} {htog} {t4+1n} {-htog})
rinp inps inp 500
cinp inp 0 20p
vinm inms inmt dc {vic}
vtogm inmt 0 pwl(0 0 {t1} 0 {t1+1n} {-htog} {t2} {-htog} {t2+1n} {htog} {t3} {htog} {t3+1n} {-htog} {t4} {-htog} {t4+1n} {htog})
rinm inms inm 500
cinm inm 0 20p

* clocks: P1E falls at tfall and then every period, STRB follows tstrb later
vp1e p1es 0 pulse({vdd} 0 {tfall} {tedge} {tedge} {tlow} {period})
rp1e p1es p1e 100
vp1eb p1ebs 0 pulse(0 {vdd} {tfall} {tedge} {tedge} {tlow} {period})
rp1eb p1ebs p1eb 100
vstrb strbs 0 pulse(0 {vdd} {tfall+tstrb} {tedge} {tedge} {tlow-tstrb} {period})
rstrb strbs strb 100

* logic
vden dens 0 dc 0
rden dens den 100
vdith diths 0 dc 0
rdith diths dith 100
ven ens 0 dc {vdd}
ren ens en 100

xdut inp inm dith den p1e p1eb strb en vcm vrefp vrefn vbn vbp d db y vdd 0 gleak_comp

* loads: DAC gates and wire on D and DB, a flip-flop input and wire on Y
xcd d 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xcdb db 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xyn yl y 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xyp yl y vaux vaux sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
cwy y 0 5f

.control
save d db y strb vdd i(vdd) xdut.tail vicn
op
let tail = v(xdut.tail)
echo "tail_v = $&tail"
let common = v(vicn)
set vic = "$&common"
let vsupply = v(vdd)
set vs = "$&vsupply"
let vhalf = vsupply / 2
set vh = "$&vhalf"
destroy all

* thresholds with DEN low, DITH high and DITH low
* Each threshold is found by bisection in 12 single-decision runs over
* -0.3 to +0.3 V differential (0.15 mV resolution). A run tracks the input for
* 2 ns from the operating point, holds at the fall of P1E and strobes 1.5 ns
* later, the earliest strobe of gleak_clkgen. D above DB after 4.5 ns of
* regeneration means the input is above the threshold.
compose denset values 0 1 1
compose dithset values 0 1 0
let thr = vector(3)
let edge = 0
let undecided = 0
let k = 0
while k lt 3
  alter vden dc = denset[k] * $vs
  alter vdith dc = dithset[k] * $vs
  set lo = -0.3
  set hi = 0.3
  let step = 0
  while step lt 12
    let mid = ($lo + $hi) / 2
    set midv = "$&mid"
    alter vinp dc = $vic + $midv / 2
    alter vinm dc = $vic - $midv / 2
    tran 50p 8n 0 100p
    let last = length(time) - 1
    let dup = v(d)[last] gt v(db)[last]
    let spread = abs(v(d)[last] - v(db)[last])
    set dupv = "$&dup"
    set spreadv = "$&spread"
    destroy all
    if $spreadv lt $vh
      let undecided = undecided + 1
    end
    if $dupv
      set hi = "$midv"
    else
      set lo = "$midv"
    end
    let step = step + 1
  end
  let thr[k] = ($lo + $hi) / 2
  if abs(thr[k]) gt 0.29
    let edge = edge + 1
  end
  let k = k + 1
end
echo "search_undecided = $&undecided"
echo "search_at_limit = $&edge"
if edge = 0
  let off = thr[0] / 0.8
  let pos = -(thr[1] - thr[0]) / 0.8
  let neg = -(thr[2] - thr[0]) / 0.8
  let negmag = -neg
  echo "dither_off_fs = $&off"
  echo "dither_pos_shift_fs = $&pos"
  echo "dither_neg_shift_fs = $&neg"
  echo "dither_pos_fs = $&pos"
  echo "dither_neg_fs = $&negmag"
end

* decisions at +-1 mV around the undithered threshold, DEN low
alter vden dc = 0
alter vdith dc = 0
let base = thr[0]
set basev = "$&base"
alter vinp dc = $vic + $basev / 2
alter vinm dc = $vic - $basev / 2
tran 50p 980n 0 200p
let tper = 195.3125e-9
let wrong = 0
let worst = 0
let n = 1
while n lt 5
  let tstart = 2e-9 + n * tper
  let tcheck = tstart + 15e-9
  set ts = "$&tstart"
  set tc = "$&tcheck"
  let tdec = -1
  let win = v(d)
  let lose = v(db)
  if n = 2
    let win = v(db)
    let lose = v(d)
  end
  if n = 4
    let win = v(db)
    let lose = v(d)
  end
  let vwin = -1
  let losemax = 2
  meas tran tdec trig v(strb) val=$vh rise=1 td=$ts targ win val=$vh rise=1 td=$ts > /dev/null
  meas tran vwin find win at=$tc > /dev/null
  meas tran losemax max lose from=$ts to=$tc > /dev/null
  if (tdec le 0) | (vwin lt $vh) | (losemax gt $vh)
    let wrong = wrong + 1
  end
  if tdec gt worst
    let worst = tdec
  end
  let thold = tstart + tper - 1e-9
  set th = "$&thold"
  let yend = -1
  meas tran yend find v(y) at=$th > /dev/null
  if (n = 1) | (n = 3)
    if yend lt $vh
      let wrong = wrong + 1
    end
  else
    if (yend gt $vh) | (yend lt 0)
      let wrong = wrong + 1
    end
  end
  let n = n + 1
end
let t0 = 2e-9 + tper
let t9 = 2e-9 + 5 * tper
let iavg = 0
meas tran iavg avg i(vdd) from=$&t0 to=$&t9 > /dev/null
let idd = -iavg * 1e6
let decide = worst * 1e9
echo "decide_wrong = $&wrong"
if wrong = 0
  echo "decide_ns = $&decide"
end
if iavg lt 0
  echo "idd_ua = $&idd"
end
destroy all

* power-down
alter ven dc = 0
tran 50p 40n 0 200p
let ioff = 1
let dmax = -1
let dbmax = -1
let ymax = -1
meas tran ioff avg i(vdd) from=30n to=40n > /dev/null
meas tran dmax max v(d) from=30n to=40n > /dev/null
meas tran dbmax max v(db) from=30n to=40n > /dev/null
meas tran ymax max v(y) from=30n to=40n > /dev/null
let ioffna = -ioff * 1e9
let offmax = dmax
if dbmax gt offmax
  let offmax = dbmax
end
if ymax gt offmax
  let offmax = ymax
end
if ioff le 0
  echo "off_idd_na = $&ioffna"
end
if dmax ge 0
  echo "off_outputs_v = $&offmax"
end
.endc

.end
