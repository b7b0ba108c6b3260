gleak calibration dither on transistors: CAL high with a seeded random DITH
.include spice/gleak_mod.spice
.include build/kit/sky130_fd_sc_hd__dfxtp_1.spice
.include benches/modulator_fixture.spice

* input at +0.5 FS through wake-up, which the CAL select must keep out
.param fclk=5.12e6 tclk={1/fclk} fs=0.8 vin=0.5
.param twake=1n nreset=24 ncal=64
.param tstop={(nreset+ncal+0.5)*tclk}

* CAL rises one clock before RST falls, so no live sample reaches Cf1
vclk_src clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 100
ven_src en_s 0 pwl(0 0 {twake} 0 {twake+0.5n} {vdd})
ren en_s en 100
vrst_src rst_s 0 pwl(0 {vdd} {nreset*tclk+1n} {vdd} {nreset*tclk+1.5n} 0)
rrst rst_s rst 100
vcal_src cal_s 0 pwl(0 0 {(nreset-1)*tclk+1n} 0 {(nreset-1)*tclk+1.5n} {vdd})
rcal cal_s cal 100

* seeded uniform noise, one value a clock from 1 ns after each rising edge,
* squared up by the bench's driver; 100 ohm into 2 pF gives about 0.5 ns edges
vrandom random 0 dc 0 trrandom(1 {tclk} 1n 1 0)
bdith dith_s 0 v = {vdd}*(v(random) > 0 ? 1 : 0)
rdith dith_s dith 100
cdith dith 0 2p

* trtol=15 with KLU halves the run. At +0.5 FS and tt its stage-2 DC error was 0.054 %FS
* against 0.040 at the default trtol of 7, while trtol=30 gave 0.77 from a spurious
* 1.7 mV a clock in v2
.option klu method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 trtol=15
.save v(vdd) v(dith) v(y1) v(q1)
.tran {tclk/20} {tstop}

.control
run
rusage all
linearize v(vdd) v(dith) v(y1) v(q1)
wrdata cal_dither.dat v(vdd) v(dith) v(y1) v(q1)
quit
.endc
.end
