gleak wake-up: bias and output common modes after EN, clock running, RST high
.include spice/gleak_mod.spice
.include build/kit/sky130_fd_sc_hd__dfxtp_1.spice
.include benches/modulator_fixture.spice

.param fclk=5.12e6 tclk={1/fclk} fs=0.8 vin=0
.param ten={tclk+1n} nclocks=40

* clock from the start, EN one clock later, RST high throughout
vclk_src clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 100
ven_src en_s 0 pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
ren en_s en 100
vrst_src rst_s 0 {vdd}
rrst rst_s rst 100
vcal_src cal_s 0 0
rcal cal_s cal 100
vdith_src dith_s 0 0
rdith dith_s dith 100

* trtol=15 with KLU halves the run. At +0.5 FS and tt its stage-2 DC error was 0.054 %FS
* against 0.040 at the default trtol of 7, while trtol=30 gave 0.77 from a spurious
* 1.7 mV a clock in v2
.option klu method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 trtol=15
.save v(vdd) v(xmod.vbn) v(xmod.vbnc) v(xmod.vbp) v(xmod.vbpc) v(xmod.v1p) v(xmod.v1m) v(xmod.v2p) v(xmod.v2m)
.tran {tclk/20} {nclocks*tclk}

.control
run
rusage all
linearize v(vdd) v(xmod.vbn) v(xmod.vbnc) v(xmod.vbp) v(xmod.vbpc) v(xmod.v1p) v(xmod.v1m) v(xmod.v2p) v(xmod.v2m)
wrdata startup.dat v(vdd) v(xmod.vbn) v(xmod.vbnc) v(xmod.vbp) v(xmod.vbpc) v(xmod.v1p) v(xmod.v1m) v(xmod.v2p) v(xmod.v2m)
quit
.endc
.end
