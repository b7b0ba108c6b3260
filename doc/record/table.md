| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 OTA DC gain | at least 42 | 43.942 | dB | ff | 43.942 | 49.509 | met |
| Stage-1 integrator settling to 0.1% of a 0.5 V differential step | at most 85 | 51.821 | ns | ss | 40.631 | 51.821 | met |
| Stage-1 integrator phase margin | at least 60 | 88.385 | deg | ff | 88.385 | 94.541 | met |
| Stage-2 integrator phase margin | at least 60 | 94.198 | deg | ff | 94.198 | 104.97 | met on the schematic |
| Bias and output common mode within 10 mV of final, from enable with the clock running | at most 4 | 1.6396 | us | tt | 1.4443 | 1.6396 | met on the schematic |
| Active supply current, typical, 27 C | at most 800 | 406.78 | uA | tt vin=0.5 | 406.44 | 406.78 | met on the schematic |
| Power-down current of the analog blocks, clock stopped, fast corner, 105 C | at most 10 | 0.01257 | uA | ff | 0.01257 | 0.01257 | met on the schematic |
| DC error of each stage over 256 clocks, typical | at most 1 | 0.20547 | %FS | tt vin=0.0 | 0.1191 | 0.20547 | met on the schematic |
| DC error of each stage over 256 clocks | at most 2 | 0.30909 | %FS | ff vin=0.0 | 0.099923 | 0.30909 | met on the schematic |
| Model against transistors, stage-1 ones density over 256 clocks | at most 2 | 0 | %FS | tt vin=-0.5 | 0 | 0 | met on the schematic |
| Stage-1 integrator gain Cs1/Cf1 over mismatch, relative sigma | at most 0.0033 | 0.00021901 |  | tt, sigma/mean of 30 samples | 0.00021901 | 0.00021901 | met |
| Calibration length | at most 8192 | 8192 | clocks | tt | 8192 | 8192 | met on the schematic |
| SNDR at -6 dBFS after calibration, model | at least 60 | 71.168 | dB | ff | 71.168 | 71.738 | met on the schematic |
| SNDR at -6 dBFS after calibration, model | at least 64 | 71.168 | dB | ff | 71.168 | 71.738 | met on the schematic (stretch) |
| SNDR gained by the correction over the uncorrected output, model | at least 4 | 2.9829 | dB | ss | 2.9829 | 2.9829 | missed on the schematic (stretch) |
| Self-checking bench failures, calibration engine around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 36.09 | ns | tt | 36.09 | 36.09 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.11 | ns | tt | 0.11 | 0.11 | met |
| Clocks in which a kit flip-flop on Y1 or Y2 took a bit other than the steady decision at its input. Any miss marks a wrongly solved run | at most 0 | 0 | bits | tt vin=-0.5 | 0 | 0 | met on the schematic |
| Current into VCM with EN low, RST high and CLK held low. The four reference and common-mode pins together may add at most 0.4 uA, 4 % of the power-down row, to whatever buffer drives them | at least -0.1, at most 0.1 | 0.00022857 | uA | ff | -1.7653e-06 | 0.00022857 | met on the schematic |
| Current into VCMI in power-down, bounded as for VCM | at least -0.1, at most 0.1 | 0.00019447 | uA | ff | 1.0003e-05 | 0.00019447 | met on the schematic |
| Current into VREFP in power-down, bounded as for VCM | at least -0.1, at most 0.1 | 4.138e-05 | uA | ff | 2.6044e-06 | 4.138e-05 | met on the schematic |
| Current into VREFN in power-down, bounded as for VCM | at least -0.1, at most 0.1 | 4.764e-05 | uA | ss | -5.3816e-06 | 4.764e-05 | met on the schematic |
| Current into IBIAS in power-down from a 10 uA source with 10 Mohm beside it. The input diode keeps taking it, so the source never drives an open node, which would rise until the 10 Mohm returned the whole current and the pin took none | at least 9.5, at most 10.5 | 10.116 | uA | ff | 10.087 | 10.116 | met on the schematic |
| IBIAS level in power-down, which leaves a current source on a 1.7 V supply at least 0.7 V | at most 1 | 0.82676 | V | ss_cold | 0.74456 | 0.82676 | met on the schematic |
| Stage-1 decisions that follow the dither sign with CAL high, input at +0.5 FS (70 to 81 % for a working dither in behavioural runs of the loop equations over 4 seeds, about 50 % for none) | at least 65 | 76.562 | % | tt vin=0.5 | 76.562 | 76.562 | met on the schematic |
| Stage-1 loop input with CAL high and +-0.5 FS at the input, from the sampled v1 and the decisions, less Ccal (VREFP - VCM) / (Cs1 FS) from the same run's MIM model (about 0.0056 FS) | at least -0.002, at most 0.002 | -6.979e-05 | FS | ss_cold vin=-0.5 | -6.979e-05 | -2.1741e-05 | met on the schematic |
| Stage-1 loop input with CAL high, as in cal_input, less the constant C0 that gleak_digital subtracts for its offset estimate (CAL_INPUT in LSB 2^-16, read from the RTL). 0.0005 FS (0.4 mV) with the estimate's own 0.2 mV keeps the offset after wake-up within 1 mV | at least -0.0005, at most 0.0005 | -0.00039192 | FS | ff vin=-0.5 | -0.00039192 | 0.00027779 | met on the schematic |
| Share of stage-1 decisions that are high over the 64 clocks with CAL high and +-0.5 FS at the input (0.75 or 0.25 with the whole input let through) | at least 0.4, at most 0.6 | 0.5 |  | tt vin=-0.5 | 0.5 | 0.5 | met on the schematic |
| Leak of the stage-1 integrator fitted to the transistors' sampled v1 by least squares, against the leak that the same fit finds on the model's stage-1 equation run over the transistors' decisions and input | at least -25, at most 25 | -9.9552 | % | ss vin=-0.5 | -9.9552 | 7.2648 | met on the schematic |
| Leak fitted to the stage-1 deck's driven steps on the corner's extracted core, against the model's leak fitted the same way over the same walk | at least -10, at most 10 | -7.6349 | % | ss_cold vin=-0.5 | -7.6349 | -3.993 | met on the schematic |
| g a1 of the stage-1 integrator fitted to the transistors' sampled v1, against the model's settled step gain at that corner | at least -1, at most 1 | 0.059188 | % | ss vin=0.0 | -0.039629 | 0.059188 | met on the schematic |
| Share of calibrations whose abs(k - mu) is within max(0.25 mu, 8e-4), mu the model's leak weighted by v1 squared over the calibration, the k that cancels it in least squares. Ten seeds at each loop input of the sweep over +-(3 sigma + c0), at the part's own offset, and at OTA offsets of 0 and +-3 sigma | at least 0.9 | 1 |  | tt | 1 | 1 | met on the schematic |
| Input-referred offset left in dout after wake-up, zero input, largest over the same calibrations, each with the offset estimate of its own wake-up | at least -1, at most 1 | -0.54384 | mV | ss_cold | -0.54384 | 0.34525 | met on the schematic |
| Largest abs(v1) during calibration over every calibration of the bench, model | at most 0.75 | 0.73363 | FS | ss_cold | 0.70535 | 0.73363 | met on the schematic |
| Largest abs(v2) during calibration over every calibration of the bench, model | at most 0.7 | 0.60384 | FS | ss_cold | 0.58594 | 0.60384 | met on the schematic |
| Comparator decision time from the strobe for 1 mV either side of its threshold, D or DB at VDD/2 with 50 fF, at input common modes of VCM and 25 mV either side, the range held for the integrator outputs | at most 5 | 1.1095 | ns | ss_cold vic=0.875 | 0.61246 | 1.1095 | met on the schematic |
| Threshold shift with DEN and DITH high, strobe 1.5 ns after P1E falls, signed so that a shift of the wrong sense is negative | at least 0.16, at most 0.24 | 0.21771 | FS | ss_cold | 0.19098 | 0.21771 | met on the schematic |
| Magnitude of the threshold shift with DEN high and DITH low, strobe 1.5 ns after P1E falls, negative when the shift has the wrong sense | at least 0.16, at most 0.24 | 0.2179 | FS | ss_cold | 0.19079 | 0.2179 | met on the schematic |
| Threshold with DEN low, schematic. The loop takes a static threshold as an offset of v1, so 0.01 FS (8 mV) costs little of its range, and it still catches an unequal load or dither plate on one side, which a symmetric schematic would otherwise hide | at least -0.01, at most 0.01 | -9.1553e-05 | FS | tt | -9.1553e-05 | 9.1553e-05 | met on the schematic |
| Comparator-1 threshold with DEN low over mismatch, mean and 3 sigma. The loop takes it as an offset of v1, which spans 0.75 FS in conversion against about 1 FS that the stage-1 OTA swings at ss_cold, so 0.025 FS (20 mV) spends a tenth of that headroom | at least -0.025, at most 0.025 | -0.013622 | FS | tt, 3sigma of 30 samples | -0.013622 | 0.011242 | met on the schematic |
| Threshold shift with DEN and DITH high over mismatch, every sample, since one comparator with too small a dither leaves k unobserved | at least 0.16, at most 0.24 | 0.20947 | FS | tt sample 1 | 0.2038 | 0.20947 | met on the schematic |
| Magnitude of the threshold shift with DEN high and DITH low over mismatch, every sample | at least 0.16, at most 0.24 | 0.20892 | FS | tt sample 9 | 0.20398 | 0.20892 | met on the schematic |
| Non-overlap gap, P1 falling to P2 or P2E rising, smallest over the measured clocks | at least 2, at most 4 | 3.692 | ns | ss | 2.4099 | 3.692 | met on the schematic |
| Non-overlap gap, P1 falling to P2 or P2E rising, largest over the measured clocks | at least 2, at most 4 | 3.697 | ns | ss | 2.414 | 3.697 | met on the schematic |
| Non-overlap gap, P2 falling to P1 or P1E rising, smallest over the measured clocks | at least 2, at most 4 | 3.7147 | ns | ss | 2.455 | 3.7147 | met on the schematic |
| Non-overlap gap, P2 falling to P1 or P1E rising, largest over the measured clocks | at least 2, at most 4 | 3.72 | ns | ss | 2.4594 | 3.72 | met on the schematic |
| P1E falling ahead of P1, smallest over the measured clocks | at least 1, at most 2 | 1.935 | ns | ss | 1.267 | 1.935 | met on the schematic |
| P1E falling ahead of P1, largest over the measured clocks | at least 1, at most 2 | 1.936 | ns | ss | 1.268 | 1.936 | met on the schematic |
| P2E falling ahead of P2, smallest over the measured clocks | at least 1, at most 2 | 1.976 | ns | ss | 1.2576 | 1.976 | met on the schematic |
| P2E falling ahead of P2, largest over the measured clocks | at least 1, at most 2 | 1.977 | ns | ss | 1.258 | 1.977 | met on the schematic |
| STRB rising after P1E falls, smallest over the measured clocks | at least 1.5, at most 3 | 2.8389 | ns | ss | 1.893 | 2.8389 | met on the schematic |
| STRB rising after P1E falls, largest over the measured clocks | at least 1.5, at most 3 | 2.839 | ns | ss | 1.894 | 2.839 | met on the schematic |
| Worst crossing skew of a phase and its complement | at most 0.5 | 0.102 | ns | ss | 0.044 | 0.102 | met on the schematic |
| Worst output away from its power-down level, EN low | at most 50 | 0.00035768 | mV | ff | 2.2077e-05 | 0.00035768 | met on the schematic |
| Clock generator supply current with EN low and CLK held low | at most 4 | 0.010287 | uA | ff | 0.010287 | 0.010287 | met on the schematic |
| Clock generator average supply current at 5.12 MHz with its trunk loads | at most 60 | 29.655 | uA | tt | 29.655 | 29.655 | met on the schematic |
| Non-overlap gap after P1, ff at 1.9 V and -40 C | at least 2 | 2.0516 | ns | ff temp=-40 | 2.0516 | 2.0516 | met on the schematic |
| Non-overlap gap after P2, ff at 1.9 V and -40 C | at least 2 | 2.0896 | ns | ff temp=-40 | 2.0896 | 2.0896 | met on the schematic |
| P1E falling ahead of P1, ff at 1.9 V and -40 C | at least 1 | 1.033 | ns | ff temp=-40 | 1.033 | 1.033 | met on the schematic |
| P2E falling ahead of P2, ff at 1.9 V and -40 C | at least 1 | 1.0257 | ns | ff temp=-40 | 1.0257 | 1.0257 | met on the schematic |
| STRB rising after P1E falls, ff at 1.9 V and -40 C | at least 1.5 | 1.627 | ns | ff temp=-40 | 1.627 | 1.627 | met on the schematic |
| Stage-1 integrator gain Cs1/Cf1 from the DAC step, every one of 30 fixed-seed mismatch samples, against the 1/2 that the cancellation filter assumes. A 1 % error leaks first-order-shaped E1 of about 4e-10 FS2 into the band, under 4 % of the 1.2e-8 FS2 expected after calibration | at least 0.495, at most 0.505 | 0.50321 |  | tt sample 10 | 0.50271 | 0.50321 | met |
| Ccal/Cs1 of stage 1 over mismatch, relative sigma, from the CAL step against the DAC step after a reset each. At 0.029 the 3 sigma of c0 is 0.00048 FS (0.39 mV), inside the 0.0005 FS of cal_input_c0 | at most 0.029 | 0.0023344 |  | tt, sigma/mean of 30 samples | 0.0023344 | 0.0023344 | met |
| Worst switch on-resistance times its capacitor, both integrators and the comparator, at its signal level | at most 3 | 2.5385 | ns | ss_cold | 2.5385 | 2.5385 | met on the schematic |
| Every output of gleak_bias within 10 mV of final from EN rising, loaded by both integrators and both comparators, so that the CMFB has 3 us of the 4 us wake-up | at most 1 | 0.13471 | us | ss_cold | 0.098272 | 0.13471 | met on the schematic |
| Ratio by which the stage-1 output common-mode error falls each clock after a charge step on cmc, sampled at the end of each phi2 and taken over the first four refreshes. Each phi1 puts CR across CC, so the error falls by CC/(CC+CR) = 0.5 with CR = CC. Parasitics of up to half a unit beside CC or beside CR give 1.5/2.5 = 0.6 or 1/2.5 = 0.4 (the extraction puts 16 fF, 15 % of the two CC units, between cmc and the outputs) | at least 0.4, at most 0.6 | 0.5025 |  | ss | 0.49767 | 0.5025 | met |
| Refresh clocks from the end of the step's phi2 until the sampled stage-1 output common-mode error stays below 1 mV, after a charge step on cmc that leaves 40 to 60 mV on CC. A decay by r each clock takes ln(e0 / 1 mV) / ln(1/r), which for r from 0.4 to 0.6 (cm_decay1) is ln(40)/ln(2.5) = 4.0 to ln(60)/ln(1/0.6) = 8.0 clocks | at least 4, at most 8 | 5.225 | clocks | ff | 5.225 | 5.3549 | met |
| Stage-1 output common mode beyond its final value after that step, from the end of the step's phi2 on, as a share of the step. A refresh with its single pole at CC/(CC+CR) approaches without overshoot, so this shows an overcorrecting refresh or ringing with the summing nodes' common mode. 10 % is what a continuous loop with about 60 degrees of phase margin would add | at most 10 | 0.147 | % | ff | 0.073697 | 0.147 | met |
| Ratio by which the stage-2 output common-mode error falls each clock after a charge step on CMC, bounded as for stage 1 (CR = CC again, so CC/(CC+CR) = 0.5 with up to half a unit of parasitics on either side) | at least 0.4, at most 0.6 | 0.4961 |  | ss_cold | 0.4961 | 0.50325 | met on the schematic |
| Refresh clocks from the end of the step's phi2 until the sampled stage-2 output common-mode error stays below 1 mV, after a charge step on CMC that leaves 40 to 60 mV on CC, bounded as for stage 1 from ln(e0 / 1 mV) / ln(1/r) with r from 0.4 to 0.6 | at least 4, at most 8 | 5.4589 | clocks | ss_cold | 5.4589 | 5.573 | met on the schematic |
| Stage-2 output common mode beyond its final value after that step, from the end of the step's phi2 on, as a share of the step, bounded as for stage 1 | at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |
| Stage-1 output common mode less VCM, with RST high and the clock running | at least -25, at most 25 | -12.595 | mV | ss | -12.595 | 0.931 | met |
| Stage-1 output common mode less VCM at the end of phi1 with v1 near 0, integrating at +0.5 FS | at least -25, at most 25 | -14.355 | mV | ss | -14.355 | 4.508 | met |
| Stage-2 output common mode less VCM, with RST high and the clock running | at least -25, at most 25 | -14.624 | mV | ff | -14.624 | 1.43 | met on the schematic |
| Stage-1 output common mode less VCM with RST high, ff at 1.9 V and -40 C | at least -25, at most 25 | 14.841 | mV | ff temp=-40 | 14.841 | 14.841 | met |
| Stage-1 output common mode less VCM while integrating, ff at 1.9 V and -40 C | at least -25, at most 25 | 11.876 | mV | ff temp=-40 | 11.876 | 11.876 | met |
| Stage-2 output common mode less VCM with RST high, ff at 1.9 V and -40 C | at least -25, at most 25 | 15.589 | mV | ff temp=-40 | 15.589 | 15.589 | met on the schematic |
| Stage-1 OTA DC gain, smallest 0.2 V chord over +-0.6 V, ff at 1.7 V and 105 C, where the PMOS cascodes have the least headroom | at least 42 | 43.236 | dB | ff vdd=1.7 | 43.236 | 43.236 | met |
| Stage-1 OTA gain, smallest 0.2 V chord over +-0.6 V, every one of 30 fixed-seed mismatch samples | at least 42 | 42.477 | dB | ff sample 2 | 42.477 | 44.305 | met |
| Stage-1 OTA gain, smallest 0.2 V chord over +-0.6 V, every one of 30 fixed-seed mismatch samples at ss, where a large input offset leaves one PMOS cascode the least headroom at 1.7 V | at least 42 | 41.022 | dB | ss sample 7 | 41.022 | 45.421 | missed |
| Stage-1 OTA input-referred offset over 30 fixed-seed mismatch samples, 3 sigma about the mean. The calibration is designed for input offsets up to 3 mV | at most 3 | 17.213 | mV | ff, 3sigma of 30 samples | -15.503 | 17.213 | missed |
