| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 OTA DC gain | at least 42 | 44.819 | dB | ff | 44.819 | 49.666 | met |
| Stage-1 integrator settling to 0.1% of a 0.5 V differential step | at most 85 | 51.816 | ns | ss | 40.446 | 51.816 | met |
| Stage-1 integrator phase margin | at least 60 | 88.387 | deg | ff | 88.387 | 94.523 | met |
| Stage-2 integrator phase margin | at least 60 | 90.338 | deg | ff | 90.338 | 98.229 | met |
| Bias and output common mode within 10 mV of final, from enable with the clock running | at most 4 | 1.6396 | us | tt | 1.4443 | 1.6396 | met |
| Active supply current, typical, 27 C | at most 800 | 424.63 | uA | tt vin=0.0 | 424.26 | 424.63 | met |
| Power-down current of the analog blocks, clock stopped, fast corner, 105 C | at most 10 | 0.012267 | uA | ff | 0.012267 | 0.012267 | met |
| DC error of each stage over 256 clocks, typical | at most 1 | 0.7726 | %FS | tt vin=-0.5 | 0.3812 | 0.7726 | met |
| DC error of each stage over 256 clocks | at most 2 | 0.80008 | %FS | ff vin=-0.5 | 0.27452 | 0.80008 | met |
| Model against transistors, stage-1 ones density over 256 clocks | at most 2 | 0 | %FS | tt vin=-0.5 | 0 | 0 | met |
| Stage-1 integrator gain Cs1/Cf1 over mismatch, relative sigma | at most 0.0033 | 0.0001741 |  | tt, sigma/mean of 30 samples | 0.0001741 | 0.0001741 | met |
| Calibration length | at most 8192 | 8192 | clocks | tt | 8192 | 8192 | met |
| SNDR at -6 dBFS after calibration, model | at least 60 | 71.332 | dB | ss_cold | 71.332 | 71.521 | met |
| SNDR at -6 dBFS after calibration, model | at least 64 | 71.332 | dB | ss_cold | 71.332 | 71.521 | met (stretch) |
| SNDR gained by the correction over the uncorrected output, model | at least 4 | 2.9034 | dB | ss | 2.9034 | 2.9034 | missed (stretch) |
| Self-checking bench failures, calibration engine around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 36.09 | ns | tt | 36.09 | 36.09 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.11 | ns | tt | 0.11 | 0.11 | met |
| Clocks in which a kit flip-flop on Y1 or Y2 took a bit other than the steady decision at its input. Any miss marks a wrongly solved run | at most 0 | 0 | bits | tt vin=-0.5 | 0 | 0 | met |
| Current into VCM with EN low, RST high and CLK held low. The four reference and common-mode pins together may add at most 0.4 uA, 4 % of the power-down row, to whatever buffer drives them | at least -0.1, at most 0.1 | 0.00022968 | uA | ff | -1.7652e-06 | 0.00022968 | met |
| Current into VCMI in power-down, bounded as for VCM | at least -0.1, at most 0.1 | 0.00019447 | uA | ff | 1.0003e-05 | 0.00019447 | met |
| Current into VREFP in power-down, bounded as for VCM | at least -0.1, at most 0.1 | 4.1381e-05 | uA | ff | 2.6044e-06 | 4.1381e-05 | met |
| Current into VREFN in power-down, bounded as for VCM | at least -0.1, at most 0.1 | 4.764e-05 | uA | ss | -5.3816e-06 | 4.764e-05 | met |
| Current into IBIAS in power-down from a 10 uA source with 10 Mohm beside it. The input diode keeps taking it, so the source never drives an open node, which would rise until the 10 Mohm returned the whole current and the pin took none | at least 9.5, at most 10.5 | 10.116 | uA | ff | 10.087 | 10.116 | met |
| IBIAS level in power-down, which leaves a current source on a 1.7 V supply at least 0.7 V | at most 1 | 0.82676 | V | ss_cold | 0.74456 | 0.82676 | met |
| Stage-1 decisions that follow the dither sign with CAL high, input at +0.5 FS (70 to 81 % for a working dither in behavioural runs of the loop equations over 4 seeds, about 50 % for none) | at least 65 | 79.688 | % | tt vin=0.5 | 79.688 | 79.688 | met |
| Stage-1 loop input with CAL high and +-0.5 FS at the input, from the sampled v1 and the decisions, less Ccal (VREFP - VCM) / (Cs1 FS) from the same run's MIM model (about 0.0056 FS) | at least -0.002, at most 0.002 | 4.6376e-05 | FS | ss_cold vin=0.5 | -6.7133e-06 | 4.6376e-05 | met |
| Stage-1 loop input with CAL high, as in cal_input, less the constant C0 that gleak_digital subtracts for its offset estimate (CAL_INPUT in LSB 2^-16, read from the RTL). 0.0005 FS (0.4 mV) with the estimate's own 0.2 mV keeps the offset after wake-up within 1 mV | at least -0.0005, at most 0.0005 | 0.00039051 | FS | ss_cold vin=0.5 | -0.0003263 | 0.00039051 | met |
| Share of stage-1 decisions that are high over the 64 clocks with CAL high and +-0.5 FS at the input (0.75 or 0.25 with the whole input let through) | at least 0.4, at most 0.6 | 0.5 |  | tt vin=-0.5 | 0.5 | 0.5 | met |
| Leak of the stage-1 integrator fitted to the transistors' sampled v1 by least squares, against the leak that the same fit finds on the model's stage-1 equation run over the transistors' decisions and input | at least -25, at most 25 | -11.507 | % | ss vin=-0.5 | -11.507 | 10.557 | met |
| Leak fitted to the stage-1 deck's driven steps on the corner's extracted core, against the model's leak fitted the same way over the same walk | at least -10, at most 10 | -7.4845 | % | ss_cold vin=-0.5 | -7.4845 | -3.9593 | met |
| g a1 of the stage-1 integrator fitted to the transistors' sampled v1, against the model's settled step gain at that corner | at least -1, at most 1 | 0.064111 | % | ss vin=0.0 | -0.029639 | 0.064111 | met |
| Share of calibrations whose abs(k - mu) is within max(0.25 mu, 8e-4), mu the model's leak weighted by v1 squared over the calibration, the k that cancels it in least squares. Ten seeds at each loop input of the sweep over +-(3 sigma + c0), at the part's own offset, and at OTA offsets of 0 and +-3 sigma | at least 0.9 | 1 |  | tt | 1 | 1 | met |
| Input-referred offset left in dout after wake-up, zero input, largest over the same calibrations, each with the offset estimate of its own wake-up | at least -1, at most 1 | -0.35656 | mV | ss_cold | -0.35656 | 0.35525 | met |
| Largest abs(v1) during calibration over every calibration of the bench, model | at most 0.75 | 0.72022 | FS | ss_cold | 0.69901 | 0.72022 | met |
| Largest abs(v2) during calibration over every calibration of the bench, model | at most 0.7 | 0.59805 | FS | ss_cold | 0.58591 | 0.59805 | met |
| Comparator decision time from the strobe for 1 mV either side of its threshold, D or DB at VDD/2 with 50 fF, at input common modes of VCM and 25 mV either side, the range held for the integrator outputs | at most 5 | 2.8079 | ns | ss vic=0.925 | 1.7416 | 2.8079 | met |
| Threshold shift with DEN and DITH high, strobe 1.5 ns after P1E falls, signed so that a shift of the wrong sense is negative | at least 0.16, at most 0.24 | 0.18072 | FS | ff | 0.18072 | 0.20233 | met |
| Magnitude of the threshold shift with DEN high and DITH low, strobe 1.5 ns after P1E falls, negative when the shift has the wrong sense | at least 0.16, at most 0.24 | 0.17725 | FS | ff | 0.17725 | 0.19757 | met |
| Threshold with DEN low, without mismatch. The loop takes a static threshold as an offset of v1, so 0.01 FS (8 mV) costs little of its range, and it still catches an unequal load or dither plate on one side of the drawn cell, which mismatch would otherwise hide | at least -0.01, at most 0.01 | -0.0030212 | FS | ff | -0.0030212 | -0.00082397 | met |
| Comparator-1 threshold with DEN low over mismatch, mean and 3 sigma. The loop takes it as an offset of v1, which spans 0.75 FS in conversion against about 1 FS that the stage-1 OTA swings at ss_cold, so 0.025 FS (20 mV) spends a tenth of that headroom | at least -0.025, at most 0.025 | -0.015856 | FS | tt, 3sigma of 30 samples | -0.015856 | 0.012121 | met |
| Threshold shift with DEN and DITH high over mismatch, every sample, since one comparator with too small a dither leaves k unobserved | at least 0.16, at most 0.24 | 0.19116 | FS | tt sample 15 | 0.19116 | 0.19903 | met |
| Magnitude of the threshold shift with DEN high and DITH low over mismatch, every sample | at least 0.16, at most 0.24 | 0.18878 | FS | tt sample 29 | 0.18878 | 0.19519 | met |
| Largest step on the stage-1 differential output within 5 ns of the comparator strobe, against a copy whose comparator does not regenerate, over six clocks at 0.1 FS. The step is settled by the OTA with the charge transfer, which has 89 ns from the latest decision. At the time constant that 85 ns to 0.1 % allows (12.3 ns) it falls by exp(-89/12.3) = 7.2e-4, so 0.085 FS (68 mV) leaves under 0.05 mV, a tenth of the settling row's error on a 0.5 V step | at most 0.085 | 7.6226e-05 | FS | ss_cold | 4.7295e-05 | 7.6226e-05 | met |
| Non-overlap gap, P1 falling to P2 or P2E rising, smallest over the measured clocks | at least 2, at most 4 | 3.654 | ns | ss_cold | 2.349 | 3.654 | met |
| Non-overlap gap, P1 falling to P2 or P2E rising, largest over the measured clocks | at least 2, at most 4 | 3.672 | ns | ss_cold | 2.362 | 3.672 | met |
| Non-overlap gap, P2 falling to P1 or P1E rising, smallest over the measured clocks | at least 2, at most 4 | 2.3348 | ns | ff | 2.3348 | 3.651 | met |
| Non-overlap gap, P2 falling to P1 or P1E rising, largest over the measured clocks | at least 2, at most 4 | 3.662 | ns | ss_cold | 2.3472 | 3.662 | met |
| P1E falling ahead of P1, smallest over the measured clocks | at least 1, at most 2 | 1.8754 | ns | ss | 1.2078 | 1.8754 | met |
| P1E falling ahead of P1, largest over the measured clocks | at least 1, at most 2 | 1.879 | ns | ss | 1.208 | 1.879 | met |
| P2E falling ahead of P2, smallest over the measured clocks | at least 1, at most 2 | 1.879 | ns | ss | 1.2139 | 1.879 | met |
| P2E falling ahead of P2, largest over the measured clocks | at least 1, at most 2 | 1.885 | ns | ss | 1.214 | 1.885 | met |
| STRB rising after P1E falls, smallest over the measured clocks | at least 1.5, at most 3 | 2.797 | ns | ss_cold | 1.8079 | 2.797 | met |
| STRB rising after P1E falls, largest over the measured clocks | at least 1.5, at most 3 | 2.798 | ns | ss_cold | 1.808 | 2.798 | met |
| Worst crossing skew of a phase and its complement | at most 0.5 | 0.351 | ns | ss_cold | 0.131 | 0.351 | met |
| Worst output away from its power-down level, EN low | at most 50 | 0.00024567 | mV | ff | 8.781e-05 | 0.00024567 | met |
| Clock generator supply current with EN low and CLK held low | at most 4 | 0.01281 | uA | ff | 0.01281 | 0.01281 | met |
| Clock generator average supply current at 5.12 MHz with its trunk loads | at most 60 | 36.696 | uA | tt | 36.696 | 36.696 | met |
| Non-overlap gap after P1, ff at 1.9 V and -40 C | at least 2 | 2.119 | ns | ff temp=-40 | 2.119 | 2.119 | met |
| Non-overlap gap after P2, ff at 1.9 V and -40 C | at least 2 | 2.1339 | ns | ff temp=-40 | 2.1339 | 2.1339 | met |
| P1E falling ahead of P1, ff at 1.9 V and -40 C | at least 1 | 1.051 | ns | ff temp=-40 | 1.051 | 1.051 | met |
| P2E falling ahead of P2, ff at 1.9 V and -40 C | at least 1 | 1.0687 | ns | ff temp=-40 | 1.0687 | 1.0687 | met |
| STRB rising after P1E falls, ff at 1.9 V and -40 C | at least 1.5 | 1.6156 | ns | ff temp=-40 | 1.6156 | 1.6156 | met |
| Stage-1 integrator gain Cs1/Cf1 from the DAC step, every one of 30 fixed-seed mismatch samples, against the 1/2 that the cancellation filter assumes. A 1 % error leaks first-order-shaped E1 of about 4e-10 FS2 into the band, under 4 % of the 1.2e-8 FS2 expected after calibration | at least 0.495, at most 0.505 | 0.50321 |  | tt sample 12 | 0.50281 | 0.50321 | met |
| Ccal/Cs1 of stage 1 over mismatch, relative sigma, from the CAL step against the DAC step after a reset each. At 0.029 the 3 sigma of c0 is 0.00048 FS (0.39 mV), inside the 0.0005 FS of cal_input_c0 | at most 0.029 | 0.0015515 |  | tt, sigma/mean of 30 samples | 0.0015515 | 0.0015515 | met |
| Worst switch on-resistance times its capacitor, both integrators and the comparator, at its signal level | at most 3 | 2.5247 | ns | ss_cold | 2.5247 | 2.5247 | met |
| Every output of gleak_bias within 10 mV of final from EN rising, loaded by both integrators and both comparators, so that the CMFB has 3 us of the 4 us wake-up | at most 1 | 0.12766 | us | tt | 0.10837 | 0.12766 | met |
| Ratio by which the stage-1 output common-mode error falls each clock after a charge step on cmc, sampled at the end of each phi2 and taken over the first four refreshes. Each phi1 puts CR across CC, so the error falls by CC/(CC+CR) = 0.5 with CR = CC. Parasitics of up to half a unit beside CC or beside CR give 1.5/2.5 = 0.6 or 1/2.5 = 0.4 (the extraction puts 16 fF, 15 % of the two CC units, between cmc and the outputs) | at least 0.4, at most 0.6 | 0.47559 |  | ff | 0.47559 | 0.48565 | met |
| Refresh clocks from the end of the step's phi2 until the sampled stage-1 output common-mode error stays below 1 mV, after a charge step on cmc that leaves 40 to 60 mV on CC. A decay by r each clock takes ln(e0 / 1 mV) / ln(1/r), which for r from 0.4 to 0.6 (cm_decay1) is ln(40)/ln(2.5) = 4.0 to ln(60)/ln(1/0.6) = 8.0 clocks | at least 4, at most 8 | 5.0406 | clocks | ff | 5.0406 | 5.202 | met |
| Stage-1 output common mode beyond its final value after that step, from the end of the step's phi2 on, as a share of the step. A refresh with its single pole at CC/(CC+CR) approaches without overshoot, so this shows an overcorrecting refresh or ringing with the summing nodes' common mode. 10 % is what a continuous loop with about 60 degrees of phase margin would add | at most 10 | 0.19618 | % | ff | 0.10189 | 0.19618 | met |
| Ratio by which the stage-2 output common-mode error falls each clock after a charge step on CMC, bounded as for stage 1 (CR = CC again, so CC/(CC+CR) = 0.5 with up to half a unit of parasitics on either side) | at least 0.4, at most 0.6 | 0.45245 |  | ff | 0.45245 | 0.47015 | met |
| Refresh clocks from the end of the step's phi2 until the sampled stage-2 output common-mode error stays below 1 mV, after a charge step on CMC that leaves 40 to 60 mV on CC, bounded as for stage 1 from ln(e0 / 1 mV) / ln(1/r) with r from 0.4 to 0.6 | at least 4, at most 8 | 4.8771 | clocks | ff | 4.8771 | 5.1195 | met |
| Stage-2 output common mode beyond its final value after that step, from the end of the step's phi2 on, as a share of the step, bounded as for stage 1 | at most 10 | 0.0056039 | % | ss | 0.00013697 | 0.0056039 | met |
| Stage-1 output common mode less VCM, with RST high and the clock running | at least -25, at most 25 | -13.813 | mV | ss | -13.813 | -0.518 | met |
| Stage-1 output common mode less VCM at the end of phi1 with v1 near 0, integrating at +0.5 FS | at least -25, at most 25 | -19.307 | mV | ss | -19.307 | -2.0301 | met |
| Stage-2 output common mode less VCM, with RST high and the clock running | at least -25, at most 25 | -14.089 | mV | ss | -14.089 | 1.791 | met |
| Stage-1 output common mode less VCM with RST high, ff at 1.9 V and -40 C | at least -25, at most 25 | 13.03 | mV | ff temp=-40 | 13.03 | 13.03 | met |
| Stage-1 output common mode less VCM while integrating, ff at 1.9 V and -40 C | at least -25, at most 25 | 5.3373 | mV | ff temp=-40 | 5.3373 | 5.3373 | met |
| Stage-2 output common mode less VCM with RST high, ff at 1.9 V and -40 C | at least -25, at most 25 | 16.48 | mV | ff temp=-40 | 16.48 | 16.48 | met |
| Stage-1 OTA DC gain, smallest 0.2 V chord over +-0.6 V, ff at 1.7 V and 105 C, where the PMOS cascodes have the least headroom | at least 42 | 43.745 | dB | ff vdd=1.7 | 43.745 | 43.745 | met |
| Stage-1 OTA gain, smallest 0.2 V chord over +-0.6 V, every one of 30 fixed-seed mismatch samples | at least 42 | 43.528 | dB | ff sample 20 | 43.528 | 44.959 | met |
| Stage-1 OTA gain, smallest 0.2 V chord over +-0.6 V, every one of 30 fixed-seed mismatch samples at ss, where a large input offset leaves one PMOS cascode the least headroom at 1.7 V | at least 42 | 41.521 | dB | ss sample 20 | 41.521 | 45.411 | missed |
| Stage-1 OTA input-referred offset over 30 fixed-seed mismatch samples, 3 sigma about the mean. The calibration is designed for input offsets up to 3 mV | at most 3 | 18.001 | mV | ff, 3sigma of 30 samples | -19.774 | 18.001 | missed |
