gleak calibration dither on transistors: CAL high with a seeded random DITH
.include spice/gleak_mod.spice
.include build/kit/sky130_fd_sc_hd__dfxtp_1.spice

* vin is the input through wake-up, which the CAL select must keep out; it has no default
* here, so a row without vin in its at fails on the undefined parameter
.param fclk=5.12e6 tclk={1/fclk} fs=0.8
.param twake=1n nreset=24 ncal=64
.param tstop={(nreset+ncal+0.5)*tclk}

* supplies; the flip-flops have a rail of their own so that idd is the IP's
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* references, common modes and input: 50 ohm and 100 pF, 500 ohm and 20 pF a side
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
ccm vcm 0 100p
vcmi_src vcmi_s 0 0.5
rcmi vcmi_s vcmi 50
ccmi vcmi 0 100p
vrefp_src vrefp_s 0 1.3
rrefp vrefp_s vrefp 50
crefp vrefp 0 100p
vrefn_src vrefn_s 0 0.5
rrefn vrefn_s vrefn 50
crefn vrefn 0 100p
vinp_src vinp_s 0 {0.9+vin*fs/2}
rinp vinp_s vinp 500
cinp vinp 0 20p
vinm_src vinm_s 0 {0.9-vin*fs/2}
rinm vinm_s vinm 500
cinm vinm 0 20p

* bias current on its own rail
vib_rail ibrail 0 {vdd}
iib ibrail ibias 10u
rib ibrail ibias 10meg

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

xmod vdd 0 vinp vinm vcm vcmi vrefp vrefn ibias clk en rst cal dith y1 y2 gleak_mod
xff1 clk y1 0 0 vdig vdig q1 sky130_fd_sc_hd__dfxtp_1
xff2 clk y2 0 0 vdig vdig q2 sky130_fd_sc_hd__dfxtp_1

* reference units of the CAL and Cs1 sizes, read for their model capacitance only,
* because an extracted gleak_integ1 renumbers its own capacitors
xrefcal refcal 0 sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24 MF=1 m=1
xrefcs0 refcs 0 sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
xrefcs1 refcs 0 sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
xrefcs2 refcs 0 sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
xrefcs3 refcs 0 sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
vrefcal refcal 0 0
vrefcs refcs 0 0

* the modulator bench's options: trapezoidal rule with device bypass at the default trtol
.option klu reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 bypass=1
.save v(vdd) v(dith) v(y1) v(q1) v(xmod.v1p) v(xmod.v1m) v(vrefp) v(vrefn) v(vcm)
.tran {tclk/20} {tstop}

.control
run
rusage all
linearize v(vdd) v(dith) v(y1) v(q1) v(xmod.v1p) v(xmod.v1m) v(vrefp) v(vrefn) v(vcm)

* the capacitors of this run's mim model, written beside the samples
let ccal = v(vdd) * 0 + @c.xrefcal.c1[capacitance]
let cs1 = v(vdd) * 0 + @c.xrefcs0.c1[capacitance] + @c.xrefcs1.c1[capacitance] + @c.xrefcs2.c1[capacitance] + @c.xrefcs3.c1[capacitance]
wrdata cal_dither.dat v(vdd) v(dith) v(y1) v(q1) v(xmod.v1p) v(xmod.v1m) v(vrefp) v(vrefn) v(vcm) ccal cs1
quit
.endc
.end
