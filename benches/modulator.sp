gleak modulator on transistors, one DC input
.include spice/gleak_mod.spice
.include build/kit/sky130_fd_sc_hd__dfxtp_1.spice
.include benches/modulator_fixture.spice

.param fclk=5.12e6 tclk={1/fclk} fs=0.8
.param twake=1n nreset=24 nmeas=256
.param tstop={(nreset+nmeas+0.5)*tclk}

* clock and wake-up sequence: 100 ohm, 0.5 ns edges, logic moves on the rising edge
vclk_src clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 100
ven_src en_s 0 pwl(0 0 {twake} 0 {twake+0.5n} {vdd})
ren en_s en 100
vrst_src rst_s 0 pwl(0 {vdd} {nreset*tclk+1n} {vdd} {nreset*tclk+1.5n} 0)
rrst rst_s rst 100
vcal_src cal_s 0 0
rcal cal_s cal 100
vdith_src dith_s 0 0
rdith dith_s dith 100

* trtol=15 with KLU halves the run. At +0.5 FS and tt its stage-2 DC error was 0.054 %FS
* against 0.040 at the default trtol of 7, while trtol=30 gave 0.77 from a spurious
* 1.7 mV a clock in v2
.option klu method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 trtol=15
.save v(vdd) v(vinp) v(vinm) v(vrefp) v(vrefn) v(xmod.v1p) v(xmod.v1m) v(xmod.v2p) v(xmod.v2m) v(y1) v(y2) v(q1) v(q2) i(vdd)
.tran {tclk/20} {tstop}
.csparam tfirst={nreset*tclk} tlast={(nreset+nmeas)*tclk}
.control
run
rusage all
meas tran idd_avg avg i(vdd) from=$&tfirst to=$&tlast
let idd_ua = -idd_avg*1e6
print idd_ua
linearize v(vdd) v(vinp) v(vinm) v(vrefp) v(vrefn) v(xmod.v1p) v(xmod.v1m) v(xmod.v2p) v(xmod.v2m) v(y1) v(y2) v(q1) v(q2)
wrdata modulator.dat v(vdd) v(vinp) v(vinm) v(vrefp) v(vrefn) v(xmod.v1p) v(xmod.v1m) v(xmod.v2p) v(xmod.v2m) v(y1) v(y2) v(q1) v(q2)
quit
.endc
.end
