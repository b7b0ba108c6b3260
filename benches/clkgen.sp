gleak clock generator: phase timing and power-down current

.param tper = {1/5.12e6}
.param tstart = 20n
.param nclk = 8
.param tstop = {tstart + nclk*tper}
.param toff = {tstop + 20n}

vdd vdd 0 {vdd}

* clock and enable through 100 ohm, 0.5 ns edges, clock held low after nclk periods
vclk clks 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {tper/2 - 0.5n} {tper} {nclk})
rclk clks clk 100
ven ens 0 pwl(0 0 5n 0 5.5n {vdd} {toff} {vdd} {toff + 0.5n} 0)
ren ens en 100

xdut clk en p1 p1b p1e p1eb p2 p2b p2e p2eb strb vdd 0 gleak_clkgen

* modulator load beyond the trunk wire, kit mim
xc1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xc2 p1b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xc3 p1e 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xc4 p1eb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xc5 p2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xc6 p2b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xc7 p2e 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xc8 p2eb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xc9 strb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1

* top-level trunks to the integrators and comparators, estimated at 100 fF an output until
* the top level is drawn; the cell's own wiring comes with its extraction
ctrunk1 p1 0 100f
ctrunk2 p1b 0 100f
ctrunk3 p1e 0 100f
ctrunk4 p1eb 0 100f
ctrunk5 p2 0 100f
ctrunk6 p2b 0 100f
ctrunk7 p2e 0 100f
ctrunk8 p2eb 0 100f
ctrunk9 strb 0 100f

.option reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(clk) v(en) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(strb) v(vdd) i(vdd)

.csparam tper = {tper}
.csparam tstart = {tstart}
.csparam nclk = {nclk}
.csparam toff = {toff}

.control
* stop at toff + 200n, written out because tran here takes no expression
tran 20p 1.81u 0 0.2n

meas tran vsup max v(vdd)
let h = vsup/2
let edge_faults = 0
let gap12lo = 1
let gap12hi = 0
let gap21lo = 1
let gap21hi = 0
let early1lo = 1
let early1hi = 0
let early2lo = 1
let early2hi = 0
let strblo = 1
let strbhi = 0
let skew = 0

* crossings after each clock edge, clocks 3 to nclk-1
* a crossing that is missing keeps the value of the clock before, so each must fall
* inside its own 40 ns window or the figures are withheld
let k = 3
while k < nclk
  let tr = tstart + k*tper - 2n
  let tf = tr + tper/2
  let lo = tr
  let hi = tr + 40n
  meas tran r_p2 when v(p2)=$&h fall=1 td=$&tr
  meas tran r_p2b when v(p2b)=$&h rise=1 td=$&tr
  meas tran r_p2e when v(p2e)=$&h fall=1 td=$&tr
  meas tran r_p2eb when v(p2eb)=$&h rise=1 td=$&tr
  meas tran r_p1 when v(p1)=$&h rise=1 td=$&tr
  meas tran r_p1b when v(p1b)=$&h fall=1 td=$&tr
  meas tran r_p1e when v(p1e)=$&h rise=1 td=$&tr
  meas tran r_p1eb when v(p1eb)=$&h fall=1 td=$&tr
  meas tran r_strb when v(strb)=$&h fall=1 td=$&tr
  let rise = vector(9)
  let rise[0] = r_p2
  let rise[1] = r_p2b
  let rise[2] = r_p2e
  let rise[3] = r_p2eb
  let rise[4] = r_p1
  let rise[5] = r_p1b
  let rise[6] = r_p1e
  let rise[7] = r_p1eb
  let rise[8] = r_strb
  if vecmin(rise) < lo
    let edge_faults = edge_faults + 1
  end
  if vecmax(rise) > hi
    let edge_faults = edge_faults + 1
  end
  let lo = tf
  let hi = tf + 40n
  meas tran f_p1 when v(p1)=$&h fall=1 td=$&tf
  meas tran f_p1b when v(p1b)=$&h rise=1 td=$&tf
  meas tran f_p1e when v(p1e)=$&h fall=1 td=$&tf
  meas tran f_p1eb when v(p1eb)=$&h rise=1 td=$&tf
  meas tran f_p2 when v(p2)=$&h rise=1 td=$&tf
  meas tran f_p2b when v(p2b)=$&h fall=1 td=$&tf
  meas tran f_p2e when v(p2e)=$&h rise=1 td=$&tf
  meas tran f_p2eb when v(p2eb)=$&h fall=1 td=$&tf
  meas tran f_strb when v(strb)=$&h rise=1 td=$&tf
  let fall = vector(9)
  let fall[0] = f_p1
  let fall[1] = f_p1b
  let fall[2] = f_p1e
  let fall[3] = f_p1eb
  let fall[4] = f_p2
  let fall[5] = f_p2b
  let fall[6] = f_p2e
  let fall[7] = f_p2eb
  let fall[8] = f_strb
  if vecmin(fall) < lo
    let edge_faults = edge_faults + 1
  end
  if vecmax(fall) > hi
    let edge_faults = edge_faults + 1
  end

  * the gap is taken to the earlier and the later of the main and early phase
  * running min and max are written out as (a + b -+ abs(a - b))/2 because
  * min() and max() of two arguments clash with a function of that name here
  let g12 = vector(2)
  let g12[0] = f_p2 - f_p1
  let g12[1] = f_p2e - f_p1
  let g21 = vector(2)
  let g21[0] = r_p1 - r_p2
  let g21[1] = r_p1e - r_p2
  let gap12lo = (gap12lo + vecmin(g12) - abs(gap12lo - vecmin(g12)))/2
  let gap12hi = (gap12hi + vecmax(g12) + abs(gap12hi - vecmax(g12)))/2
  let gap21lo = (gap21lo + vecmin(g21) - abs(gap21lo - vecmin(g21)))/2
  let gap21hi = (gap21hi + vecmax(g21) + abs(gap21hi - vecmax(g21)))/2
  let e1 = f_p1 - f_p1e
  let e2 = r_p2 - r_p2e
  let early1lo = (early1lo + e1 - abs(early1lo - e1))/2
  let early1hi = (early1hi + e1 + abs(early1hi - e1))/2
  let early2lo = (early2lo + e2 - abs(early2lo - e2))/2
  let early2hi = (early2hi + e2 + abs(early2hi - e2))/2
  let s = f_strb - f_p1e
  let strblo = (strblo + s - abs(strblo - s))/2
  let strbhi = (strbhi + s + abs(strbhi - s))/2
  let sk = vector(8)
  let sk[0] = abs(r_p1 - r_p1b)
  let sk[1] = abs(r_p1e - r_p1eb)
  let sk[2] = abs(r_p2 - r_p2b)
  let sk[3] = abs(r_p2e - r_p2eb)
  let sk[4] = abs(f_p1 - f_p1b)
  let sk[5] = abs(f_p1e - f_p1eb)
  let sk[6] = abs(f_p2 - f_p2b)
  let sk[7] = abs(f_p2e - f_p2eb)
  let skew = (skew + vecmax(sk) + abs(skew - vecmax(sk)))/2
  let k = k + 1
end

* supply current, running and in power-down
let ta = tstart + 3*tper
let tb = tstart + (nclk - 1)*tper
meas tran iavg avg i(vdd) from=$&ta to=$&tb
let tc = toff + 100n
let td = toff + 200n
meas tran ioff avg i(vdd) from=$&tc to=$&td

* levels in power-down, phases low and complements high
let tm = toff + 150n
meas tran o_p1 find v(p1) at=$&tm
meas tran o_p1e find v(p1e) at=$&tm
meas tran o_p2 find v(p2) at=$&tm
meas tran o_p2e find v(p2e) at=$&tm
meas tran o_strb find v(strb) at=$&tm
meas tran o_p1b find v(p1b) at=$&tm
meas tran o_p1eb find v(p1eb) at=$&tm
meas tran o_p2b find v(p2b) at=$&tm
meas tran o_p2eb find v(p2eb) at=$&tm
let off = vector(9)
let off[0] = abs(o_p1)
let off[1] = abs(o_p1e)
let off[2] = abs(o_p2)
let off[3] = abs(o_p2e)
let off[4] = abs(o_strb)
let off[5] = abs(vsup - o_p1b)
let off[6] = abs(vsup - o_p1eb)
let off[7] = abs(vsup - o_p2b)
let off[8] = abs(vsup - o_p2eb)

let gap12_min_ns = gap12lo*1e9
let gap12_max_ns = gap12hi*1e9
let gap21_min_ns = gap21lo*1e9
let gap21_max_ns = gap21hi*1e9
let gap_min_ns = (gap12_min_ns + gap21_min_ns - abs(gap12_min_ns - gap21_min_ns))/2
let early1_min_ns = early1lo*1e9
let early1_max_ns = early1hi*1e9
let early2_min_ns = early2lo*1e9
let early2_max_ns = early2hi*1e9
let strobe_min_ns = strblo*1e9
let strobe_max_ns = strbhi*1e9
let skew_ns = skew*1e9
let idd_ua = -iavg*1e6
let idd_off_ua = -ioff*1e6
let off_level_mv = vecmax(off)*1e3
print edge_faults
if edge_faults = 0
  print gap12_min_ns gap12_max_ns gap21_min_ns gap21_max_ns gap_min_ns
  print early1_min_ns early1_max_ns early2_min_ns early2_max_ns
  print strobe_min_ns strobe_max_ns skew_ns idd_ua idd_off_ua off_level_mv
end
rusage all
.endc

.end
