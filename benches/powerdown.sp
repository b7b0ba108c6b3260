gleak power-down: VDD current with EN low and the clock stopped
.include spice/gleak_mod.spice
.include build/kit/sky130_fd_sc_hd__dfxtp_1.spice
.include benches/modulator_fixture.spice

.param fs=0.8 vin=0

* clock held low, every logic input low
vclk_src clk_s 0 0
rclk clk_s clk 100
ven_src en_s 0 0
ren en_s en 100
vrst_src rst_s 0 0
rrst rst_s rst 100
vcal_src cal_s 0 0
rcal cal_s cal 100
vdith_src dith_s 0 0
rdith dith_s dith 100

* a transient, not an operating point: a failed operating point would quietly
* become a transient one and leave the latches undecided
.option method=gear reltol=1e-4 abstol=1e-12
.save i(vdd)
.tran 10n 3u 0 20n

.control
run
meas tran idd_avg avg i(vdd) from=2u to=3u
let idd_ua = -idd_avg*1e6
print idd_ua
quit
.endc
.end
