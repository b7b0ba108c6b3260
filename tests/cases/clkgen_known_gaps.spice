* gleak_clkgen stand-in with known edges, for the clkgen bench's measurements
* every output crosses mid-swing 0.1 ns after the times below (0.2 ns edges); tper, tstart and
* vdd come from the bench, gap12 and gap21 from the test
*   CLK rise at t0: P2E falls at t0, P2 at t0 + 1 ns, P1, P1E and STRB's fall gap21 later
*   CLK fall at t1: P1E falls at t1, P1 at t1 + 1.2 ns, P2 and P2E rise gap12 later,
*   STRB rises at t1 + 2 ns
.subckt gleak_clkgen CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB STRB VDD VSS
.param rise1 = {tstart + 1n + gap21}
.param fall1 = {tstart + tper/2 + 1.2n}
.param rise2 = {tstart + tper/2 + 1.2n + gap12}
.param strobe = {tstart + tper/2 + 2n}

vp1 P1 VSS pulse(0 {vdd} {rise1} 0.2n 0.2n {fall1 - rise1 - 0.2n} {tper})
vp1e P1E VSS pulse(0 {vdd} {rise1} 0.2n 0.2n {fall1 - 1.2n - rise1 - 0.2n} {tper})
vp2 P2 VSS pulse({vdd} 0 {tstart + 1n} 0.2n 0.2n {rise2 - tstart - 1n - 0.2n} {tper})
vp2e P2E VSS pulse({vdd} 0 {tstart} 0.2n 0.2n {rise2 - tstart - 0.2n} {tper})
vstrb STRB VSS pulse({vdd} 0 {rise1} 0.2n 0.2n {strobe - rise1 - 0.2n} {tper})

vp1b P1B VSS pulse({vdd} 0 {rise1} 0.2n 0.2n {fall1 - rise1 - 0.2n} {tper})
vp1eb P1EB VSS pulse({vdd} 0 {rise1} 0.2n 0.2n {fall1 - 1.2n - rise1 - 0.2n} {tper})
vp2b P2B VSS pulse(0 {vdd} {tstart + 1n} 0.2n 0.2n {rise2 - tstart - 1n - 0.2n} {tper})
vp2eb P2EB VSS pulse(0 {vdd} {tstart} 0.2n 0.2n {rise2 - tstart - 0.2n} {tper})
.ends
