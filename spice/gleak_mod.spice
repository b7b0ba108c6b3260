* gleak_mod: 1-1 cascade of two first-order switched-capacitor loops
* hand-written above the leaf cells; the leaves are netlisted from xschem

.subckt gleak_mod VDD VSS VINP VINM VCM VCMI VREFP VREFN IBIAS CLK EN RST CAL DITH Y1 Y2

* bias and clocks
xbias IBIAS EN VBN VBNC VBP VBPC VDD VSS gleak_bias
xclk CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB STRB VDD VSS gleak_clkgen

* stage 1
xint1 VINP VINM VCM VCMI VREFP VREFN V1P V1M P1 P1B P1E P1EB P2 P2B P2E P2EB D1P D1M
+ CAL RST EN VBN VBNC VBP VBPC VDD VSS gleak_integ1
* dither is enabled by CAL alone, so conversion never carries an offset
xcmp1 V1P V1M DITH CAL P1E P1EB STRB EN VCM VREFP VREFN VBN VBP D1P D1M Y1 VDD VSS gleak_comp

* stage 2
xint2 V1P V1M VCM VCMI VREFP VREFN V2P V2M P1 P1B P1E P1EB P2 P2B P2E P2EB D1P D1M D2P D2M
+ RST EN VBN VBNC VBP VBPC VDD VSS gleak_integ2
xcmp2 V2P V2M VSS VSS P1E P1EB STRB EN VCM VREFP VREFN VBN VBP D2P D2M Y2 VDD VSS gleak_comp

* wire loads between blocks
cw1p V1P VSS 10f
cw1m V1M VSS 10f
cwd1p D1P VSS 10f
cwd1m D1M VSS 10f
cwy1 Y1 VSS 5f
cwy2 Y2 VSS 5f

* clock trunks from gleak_clkgen to the four cells, until the top level is drawn
cwp1 P1 VSS 100f
cwp1b P1B VSS 100f
cwp1e P1E VSS 100f
cwp1eb P1EB VSS 100f
cwp2 P2 VSS 100f
cwp2b P2B VSS 100f
cwp2e P2E VSS 100f
cwp2eb P2EB VSS 100f
cwstrb STRB VSS 100f

.ends gleak_mod
