gleak power-down: VDD and pin currents with EN low and the clock stopped
.include spice/gleak_mod.spice
.include build/kit/sky130_fd_sc_hd__dfxtp_1.spice

.param fs=0.8 vin=0

* supplies; the flip-flops have a rail of their own so that idd is the IP's
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* references, common modes and input: 50 ohm and 100 pF, 500 ohm and 20 pF a side;
* a zero-volt source at each pin reads its current
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
ccm vcm 0 100p
vcm_pin vcm vcm_p 0
vcmi_src vcmi_s 0 0.5
rcmi vcmi_s vcmi 50
ccmi vcmi 0 100p
vcmi_pin vcmi vcmi_p 0
vrefp_src vrefp_s 0 1.3
rrefp vrefp_s vrefp 50
crefp vrefp 0 100p
vrefp_pin vrefp vrefp_p 0
vrefn_src vrefn_s 0 0.5
rrefn vrefn_s vrefn 50
crefn vrefn 0 100p
vrefn_pin vrefn vrefn_p 0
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
vibias_pin ibias ibias_p 0

* clock held low and EN low; RST high, as the logic holds it while EN is low
vclk_src clk_s 0 0
rclk clk_s clk 100
ven_src en_s 0 0
ren en_s en 100
vrst_src rst_s 0 {vdd}
rrst rst_s rst 100
vcal_src cal_s 0 0
rcal cal_s cal 100
vdith_src dith_s 0 0
rdith dith_s dith 100

xmod vdd 0 vinp vinm vcm_p vcmi_p vrefp_p vrefn_p ibias_p clk en rst cal dith y1 y2 gleak_mod
xff1 clk y1 0 0 vdig vdig q1 sky130_fd_sc_hd__dfxtp_1
xff2 clk y2 0 0 vdig vdig q2 sky130_fd_sc_hd__dfxtp_1

* a transient, not an operating point: a failed operating point would quietly
* become a transient one and leave the latches undecided
.option method=gear reltol=1e-4 abstol=1e-12
.save i(vdd) i(vcm_pin) i(vcmi_pin) i(vrefp_pin) i(vrefn_pin) i(vibias_pin) v(ibias_p)
.tran 10n 3u 0 20n

.control
run
meas tran idd_avg avg i(vdd) from=2u to=3u
meas tran icm_avg avg i(vcm_pin) from=2u to=3u
meas tran icmi_avg avg i(vcmi_pin) from=2u to=3u
meas tran irefp_avg avg i(vrefp_pin) from=2u to=3u
meas tran irefn_avg avg i(vrefn_pin) from=2u to=3u
meas tran ibias_avg avg i(vibias_pin) from=2u to=3u
meas tran vbias_avg avg v(ibias_p) from=2u to=3u
let idd_ua = -idd_avg*1e6
let vcm_ua = icm_avg*1e6
let vcmi_ua = icmi_avg*1e6
let vrefp_ua = irefp_avg*1e6
let vrefn_ua = irefn_avg*1e6
let ibias_ua = ibias_avg*1e6
let ibias_v = vbias_avg
print idd_ua vcm_ua vcmi_ua vrefp_ua vrefn_ua ibias_ua ibias_v
quit
.endc
.end
