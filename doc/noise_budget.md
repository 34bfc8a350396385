# Noise budget

The model bench estimates the loop's random jitter from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate of that kind. The bench prints `jitter_ps`, the rms jitter integrated from 10 kHz to 100 MHz, together with `pn_1mhz_dbc` (closed loop), `oscillator_pn_1mhz_dbc` and `oscillator_fom_db`, which gate nothing. It writes `noise_spectra.csv` (phase noise by source) and `noise_budget.json` (figures, sensitivities and jitter by source) into its run folder.

## Operating point

The budget is taken at the model's lock at 125 MHz and the corner's own temperature (27 C at tt, 125 C at slow, -40 C at fast), after the band search and 12288 reference cycles. The oscillator runs at that code, vi and vp, the loop transfer is `model.linear_loop` there, and the pumps' duty is the measured reset pulse times the reference rate.

## Oscillator

We follow Hajimiri and Lee, with the noise's modulation over the cycle taken into account.

- One transient of the oscillator (`oscillator.circuit`, with its bias cell, tail, first divider and filters) starts from the operating point with a differential current pulse of 0.5 pC from outn into outp and carries 32 charge kicks of 20 fC, 12 on outp, 12 on outn and 8 on the tail node. The first comes at 10 ns, after the oscillator has settled at slow. They are seven cycles apart, alternate in sign, and each node's kicks step through one cycle. The run's largest step is 2 ps. Each kick's charge is recomputed on the run's own timepoints and must be within 5 % of 20 fC, because the simulator can step over a kick's corners (failure note "ISF kicks stepped over by the transient"). The zero crossings are fitted at once with a slow baseline (a polynomial of order 8), a rise and fall offset, and for each kick a step with two exponential tails (0.2 and 0.6 ns). The tails carry the varactors' AM-to-PM conversion while the amplitude recovers, which added about 10 % to a kick's shift in a single-kick run at tt; with seven cycles between kicks their time constants are a fit that holds with the spacing doubled, not a measured recovery (failure note on the ISF kick fit). The fit leaves 1 to 8 fs rms against shifts of several hundred fs.
- Each node's ISF is a Fourier series to the fifth harmonic (third on the tail) in rad/C.
- `.noise` runs on the same circuit with outp, outn, tail, vi and vp held by sources at 12 points of one settled cycle give every generator's current into each held node. A generator's effective ISF is the sum of the node ISFs weighted by its currents. White noise acts through its rms at the carrier, L = S_phi / 2 with S_phi = <(Gamma i)^2> / (2 pi f)^2, and flicker through the DC term, S_phi = <Gamma i_1/f>^2 / (2 pi f)^2.
- The tail and the bias cell behind it reach the phase at low frequency as frequency modulation, S_phi = (df/dI)^2 S_I / f^2. df/dI comes from one run at a largest step of 4 ps in which 160 uA is added at the tail node and then taken from it. Each frequency is read over 4 ns, the first after 6 ns of start-up and the second 3 ns after the current swings. The tail's ISF DC term gives the same slope within 10 %, so only its AC part is used at the carrier.
- The tail term is split by source. The tail device's own generators are split by kind into flicker and thermal noise. The gate filter's row is its `res_xhigh_po` heads and body, the switches' row holds the enable, clamp and bypass devices with the bypass timer, and the bias cell's row includes the loads on its other outputs.
- The kit's `res_xhigh_po` body is a behavioural element that ngspice's noise analysis leaves silent. Each one is given thermal noise by scaling its head's generator by the square root of body over head resistance, read from the kit's model at the corner.
- The oscillator's deck holds `vosc` by a source at the regulator's set point, because the held runs pin outp and outn, which the coil ties to `vosc` through about 1.3 Ohm. The regulator runs on its own with the bias cell and the oscillator's DC current as its load, and its `.noise` on `vosc` reaches the phase as frequency modulation through df/dvosc. df/dvosc comes from two runs with `vosc` 20 mV either side of its set point, vi moved with it as Cint moves it and vp by lf_prop's ratio, as below R Cp's pole. The tail's current also reaches `vosc` through the regulator's output impedance, coherently with its path through df/dI; `noise_budget.json` keeps the ratio of the two paths, df/dvosc times Zout over df/dI, which is 0.3 to 1.1 %.
- At -40 C ngspice returned nan for the channel noise of the schematic tank's closed bank switches. A generator without a number is taken from the same analyses 10 C warmer and scaled by the square root of the absolute temperatures, and `noise_budget.json` lists it.

## Loop and reference

- Both pumps, the bias cell and both filters run `.noise` with up and dn asserted and vp and vi held, at 8 points a decade (the held oscillator runs take 2). A pump's white noise counts in proportion to its duty and its flicker in proportion to the duty squared.
- lf_prop's resistance gets 4kT/R with the R that the fits measure.
- The divider chain and the PFD are a documented estimate. Each switching node adds 2kT/C of noise over its slew squared, with the slews read from the chain run that the fits make, 50 fF on a CML output and 10 fF on a CMOS node, plus two PFD edges at fb's slew. The edges' errors are independent from one reference cycle to the next.
- The reference is assumed to have a flat floor of -150 dBc/Hz at 125 MHz.

The sources are shaped by the sampled loop. Oscillator noise goes through |1 - H|^2, reference, divider and PFD timing through |H|^2, and a current into vp or vi through Kp Z_p / (s f0) or Ki / (s^2 C_int f0), each over 1 + L.

## Results

Figures in fs rms from 10 kHz to 100 MHz, from the model bench alone (`TOMVARA_CORNER=<corner> python3 benches/model.py`, each corner run once) with the drawn tank's extraction. The sign-off run's figures are in the section below.

The present cells are those of commit b01d389: the complementary integral varactor (11 inversion and 11 accumulation fingers a side), the 33-finger tail and Cint of 28 pF. The table is from the model bench at each corner in the sign-off run on b01d389 on two CPUs, whose cells and figures are those of the bench run alone on baad429.

| Source | tt, 27 C | slow, 125 C | fast, -40 C |
|---|---|---|---|
| Cross pair | 216 | 192 | 281 |
| Tail device (`xtail`), flicker | 257 | 140 | 365 |
| Tail device (`xtail`), thermal | 126 | 100 | 142 |
| Tail's gate filter resistor | 329 | 177 | 479 |
| Tail's reference diode | 88 | 41 | 138 |
| Tail's enable and bypass switches | 4 | 3 | 5 |
| Bias cell through the tail | 229 | 150 | 288 |
| Bank switches and their drivers | 27 | 31 | 31 |
| Varactors | 7 | 6 | 7 |
| Coil and spine loss | 56 | 53 | 54 |
| Regulator (`vosc` through df/dvosc) | 64 | 94 | 63 |
| Other parts of the oscillator deck | 12 | 10 | 12 |
| Proportional pump | 151 | 221 | 95 |
| Integral pump | 227 | 298 | 175 |
| Bias cell through the pumps | 35 | 59 | 21 |
| Loop-filter resistor | 29 | 38 | 20 |
| Reference floor | 95 | 96 | 92 |
| Dividers and PFD | 21 | 28 | 17 |
| Total (`jitter_ps`) | 626 | 536 | 788 |

| Figure | tt | slow | fast |
|---|---|---|---|
| `pn_1mhz_dbc`, closed loop | -106.3 | -107.5 | -103.9 |
| Oscillator alone at 1 MHz, dBc/Hz | -102.5 | -105.6 | -100.2 |
| `oscillator_fom_db` | -166.6 | -170.6 | -163.4 |
| df/dI of the pair's current, MHz/mA | -92.3 | -62.3 | -102.7 |
| df/dvosc, MHz/V | 73.1 | 87.8 | 80.2 |
| `vosc` noise at 1 MHz, nV/sqrt(Hz) | 19.0 | 22.8 | 16.3 |
| Regulator's output impedance at 1 MHz, Ohm | 11.5 | 14.9 | 8.8 |
| Jitter transfer bandwidth at the noise point, MHz | 1.95 | 2.01 | 1.76 |
| Pumps' duty | 0.020 | 0.029 | 0.014 |

The tail and its bias are still the largest term at tt and fast. The tail's 33rd finger raised its current by 3 %, and still the jitter at fast fell from 0.935 to 0.788 ps, mostly in the tail's rows (flicker 425 to 365 fs, gate filter 566 to 479 fs at fast) and the pair's (382 to 281 fs). The regulator's share rose to 63 to 94 fs: df/dvosc is now 73 to 88 MHz/V, because the accumulation pair's gates sit at 5/7 of `vosc` while its wells follow vi, so part of `vosc`'s noise reaches it. The inversion varactor alone met 29 to 49 MHz/V.

### Inversion varactor alone on vosc

The cells of commit e70bf19 had the tank, its bank drivers and both filters on `vosc`, vi at 0.60 V and vp at 0.47 V, R 17.0 kOhm, and the pump cell re-balanced for those levels. The table is from the bench run at each corner on that commit.

| Source | tt, 27 C | slow, 125 C | fast, -40 C |
|---|---|---|---|
| Cross pair | 229 | 166 | 382 |
| Tail device (`xtail`), flicker | 266 | 139 | 425 |
| Tail device, thermal | 133 | 94 | 176 |
| Gate filter resistor (`xfilter`) | 336 | 175 | 566 |
| Reference diode (`xref`) | 90 | 41 | 165 |
| Enable and bypass switches | 4 | 3 | 6 |
| Bias cell through the tail | 234 | 149 | 341 |
| Tail and its bias, together | 514 | 288 | 822 |
| Bank switches and their drivers | 28 | 27 | 34 |
| Varactors | 6 | 6 | 7 |
| Coil and spine loss | 58 | 54 | 65 |
| Regulator (`vosc` through df/dvosc) | 25 | 52 | 29 |
| Other parts of the oscillator deck | 13 | 11 | 14 |
| Proportional pump | 152 | 226 | 94 |
| Integral pump | 227 | 291 | 171 |
| Bias cell through the pumps | 36 | 59 | 20 |
| Loop-filter resistor | 29 | 38 | 20 |
| Integral node | 0 | 0 | 0 |
| Reference floor | 96 | 97 | 91 |
| Dividers and PFD | 21 | 29 | 17 |
| Total (`jitter_ps`) | 639 | 517 | 935 |

| Figure | tt | slow | fast |
|---|---|---|---|
| `pn_1mhz_dbc`, closed loop | -106.1 | -107.9 | -102.4 |
| Oscillator alone at 1 MHz, dBc/Hz | -102.1 | -106.3 | -98.7 |
| `oscillator_fom_db` | -166.4 | -171.4 | -162.0 |
| df/dI of the pair's current, MHz/mA | -98.5 | -64.7 | -118.8 |
| df/dvosc, MHz/V | 29.2 | 49.2 | 36.3 |
| `vosc` noise at 1 MHz, nV/sqrt(Hz) | 19.0 | 22.8 | 16.3 |
| Regulator's output impedance at 1 MHz, Ohm | 11.7 | 15.1 | 8.9 |
| Jitter transfer bandwidth at the noise point, MHz | 1.99 | 2.10 | 1.72 |
| Pumps' duty | 0.020 | 0.029 | 0.014 |

The tail and its bias are still the largest term at tt and fast, and the jitter at fast, 0.935 ps, is 0.57 ps inside the specification's 1.5 ps. The regulator adds 25 to 52 fs. With vi and vp referred to `vosc` its noise meets only df/dvosc, 29 to 49 MHz/V, where referred to vss it would have met the varactors' full supply gain of about 360 MHz/V (failure note on the varactors on vosc). The e70bf19 run's tt spectra were in `doc/phase_noise.png` before it was redrawn from the run above. On c04adc6, with the tank on vdd, the totals were 643, 507 and 903 fs, and that run's table follows.

### Tank on vdd

| Source | tt, 27 C | slow, 125 C | fast, -40 C |
|---|---|---|---|
| Cross pair | 224 | 155 | 307 |
| Tail device (`xtail`), flicker | 270 | 130 | 429 |
| Tail device, thermal | 131 | 89 | 161 |
| Gate filter resistor (`xfilter`) | 326 | 160 | 547 |
| Reference diode (`xref`) | 86 | 37 | 156 |
| Enable and bypass switches | 4 | 3 | 6 |
| Bias cell through the tail | 232 | 140 | 334 |
| Tail and its bias, together | 507 | 268 | 804 |
| Bank switches | 26 | 24 | 26 |
| Varactors | 6 | 6 | 7 |
| Coil and spine loss | 57 | 51 | 59 |
| Other parts of the oscillator deck | 17 | 15 | 18 |
| Proportional pump | 178 | 261 | 116 |
| Integral pump | 242 | 274 | 218 |
| Bias cell through the pumps | 32 | 47 | 21 |
| Loop-filter resistor | 31 | 41 | 22 |
| Integral node | 0 | 0 | 0 |
| Reference floor | 95 | 100 | 89 |
| Dividers and PFD | 21 | 30 | 16 |
| Total (`jitter_ps`) | 643 | 507 | 903 |

| Figure | tt | slow | fast |
|---|---|---|---|
| `pn_1mhz_dbc`, closed loop | -105.8 | -107.9 | -102.7 |
| Oscillator alone at 1 MHz, dBc/Hz | -102.5 | -106.7 | -99.6 |
| `oscillator_fom_db` | -166.6 | -171.8 | -162.9 |
| df/dI of the pair's current, MHz/mA | -92.6 | -60.8 | -108.5 |
| Jitter transfer bandwidth at the noise point, MHz | 1.94 | 2.26 | 1.64 |
| Pumps' duty | 0.021 | 0.029 | 0.015 |

The tail and its bias are still the largest term at tt and fast. The gate filter's resistor leads it, and the bias cell is now the second: the bandgap's white noise of about 0.85 uV/sqrt(Hz) (bias cell note, section Results) reaches the tail's set point, where the vdd/2 divider of the earlier cell gave 53, 21 and 92 fs. The jitter at fast, 0.903 ps, is inside the 1.0 ps target of the architecture's section Tail noise and 0.60 ps inside the specification's 1.5 ps. With the vdd/2 set point and the long tail (commit 08609b2) the totals were 604, 468 and 899 fs, with the tail and its bias at 457, 188 and 779 fs.

### Previous tail

The cells of commit 7441d69 had the tail at 134.4 um by 0.3 um (40 um2) and the reference diode at 4.2 um by 0.3 um. The bench ran once at each corner on that commit, and the split rows are the noise step of commit 2e302a7 on the fits of those runs (`TOMVARA_CORNER=<corner> python3 benches/model.py --convergence --terms grid`, base column). The circuit did not change between the two commits, and the totals agree with the bench runs to 0.1 fs.

| Source | tt, 27 C | slow, 125 C | fast, -40 C |
|---|---|---|---|
| Cross pair | 234 | 145 | 346 |
| Tail device (`xtail`), flicker | 663 | 268 | 1088 |
| Tail device, thermal | 123 | 74 | 152 |
| Gate filter resistor (`xfilter`) | 316 | 124 | 598 |
| Reference diode (`xref`) | 207 | 74 | 424 |
| Enable and bypass switches | 5 | 2 | 7 |
| Bias cell through the tail | 53 | 21 | 103 |
| Tail and its bias, together | 774 | 314 | 1325 |
| Bank switches | 27 | 23 | 28 |
| Varactors | 6 | 6 | 7 |
| Coil and spine loss | 58 | 49 | 61 |
| Other parts of the oscillator deck | 18 | 14 | 19 |
| Proportional pump | 176 | 266 | 113 |
| Integral pump | 245 | 273 | 213 |
| Bias cell through the pumps | 32 | 48 | 20 |
| Loop-filter resistor | 30 | 42 | 21 |
| Integral node | 0 | 0 | 0 |
| Reference floor | 94 | 101 | 86 |
| Dividers and PFD | 21 | 30 | 16 |
| Total (`jitter_ps`) | 872 | 532 | 1395 |

The same runs gave `pn_1mhz_dbc` -101.8, -106.9 and -97.8 dBc/Hz, the oscillator alone -97.9, -104.2 and -94.8 dBc/Hz and `oscillator_fom_db` -162.0, -169.4 and -157.8 dB at tt, slow and fast.

With the longer tail the tail device's flicker fell by 2.4 to 2.5 times in rms, against the 3.3 that an 11-fold gate area gives at a fixed flicker coefficient, and the reference diode's by 2.4 to 2.6 times. The filter resistor's thermal noise did not move, because the gate's pole stayed at 12.5 kHz. The tail device's thermal noise rose 3 to 17 %, since its gm at the same current is about 12 % higher (25.4 against 22.6 mS at tt with the drain at 0.35 V).

### Crossings

The design review asks for the budget at the slow-cold and fast-hot crossings, with the reset pulse measured there. The model bench alone ran once at each (`TOMVARA_CORNER=slow_cold python3 benches/model.py`, and `fast_hot`), on the cells of commit 9454cc8; the pumps' duty is the reset pulse that the bench measures at the crossing. Figures in fs rms unless marked.

| Figure | slow_cold (ss, 1.71 V, -40 C) | fast_hot (ff, 1.71 V, 125 C) |
|---|---|---|
| Tail and its bias | 712 | 685 |
| Cross pair | 203 | 273 |
| Proportional pump | 192 | 169 |
| Integral pump | 256 | 267 |
| Total (`jitter_ps`) | 815 | 814 |
| `pn_1mhz_dbc`, closed loop | -102.7 | -102.1 |
| `oscillator_fom_db` | -164.4 | -162.9 |
| Pumps' duty | 0.026 | 0.021 |
| Jitter transfer bandwidth at the noise point, MHz | 1.69 | 1.89 |

Both are inside the specification's 1.5 ps.

### First budget, on the schematic

The first budget ran on the schematic tank with its wire estimates and the spine resistors (0.10 Ohm), on the cells of commit 45f6e8c, whose tail gate filter sat at 550 kHz. Each corner is the noise step (`noise.estimate`) run on the parameters of the model bench alone at that corner. It missed the jitter row at tt and fast, which led to the lower filter pole (failure note on tail current noise).

| Figure | tt, 27 C | slow, 125 C | fast, -40 C |
|---|---|---|---|
| `jitter_ps` | 2.18 | 0.85 | 4.31 |
| of which the tail and its bias, ps | 2.15 | 0.70 | 4.29 |
| of which the cross pair, ps | 0.21 | 0.22 | 0.32 |
| `pn_1mhz_dbc` | -94.3 | -103.3 | -87.6 |
| `oscillator_fom_db` | -153.9 | -164.0 | -147.5 |
| df/dI, MHz/mA | -77.4 | -35.7 | -103.0 |

## Convergence

`python3 benches/model.py --convergence` redoes the noise step on the fits that the last bench run left at the corner, once with the base windows and once with each term's window doubled, and fails if any row moves by 2 % or more. The terms are:

| Term | Doubled |
|---|---|
| isf | start-up before the first kick (7 ns) and the kick spacing (7 cycles) |
| tail | the tail run's settling (6 ns) and read window (4 ns) |
| step | the resolution, so the kicked and tail transients' largest steps are halved |
| sweep | `.noise` points a decade (2) |
| grid | integration points (400) |
| lock | the model's lock and its settled average before the noise point |

The first record ran on commit dac49fc with both transients at 4 ps, at tt on the fits of the bench run at tt on commit 70fb0d5 (cells and fits unchanged since) and at fast on the fits of the bench run at fast on commit 5ef96ff (`TOMVARA_CORNER=fast taskset -c 2 python3 benches/model.py`). Figures are base in fs and the change with each term doubled.

| Row | tt base | isf | tail | step | sweep | grid | lock | fast base | isf | tail | step | sweep | grid | lock |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Cross pair | 241.2 | +0.0 % | +0.0 % | +3.9 % | -0.0 % | -0.0 % | +0.0 % | 362.4 | +396.1 % | +0.0 % | +3.4 % | -0.0 % | -0.0 % | +0.0 % |
| Tail and its bias | 775.0 | -0.0 % | +0.1 % | +0.2 % | +0.2 % | -0.0 % | +0.0 % | 1325.4 | -0.0 % | -0.0 % | +0.2 % | +0.2 % | -0.0 % | +0.0 % |
| Bank switches | 27.0 | -1.8 % | +0.0 % | +1.5 % | +0.2 % | -0.0 % | +0.0 % | 28.1 | +188.3 % | +0.0 % | +2.6 % | +0.5 % | -0.0 % | +0.0 % |
| Varactors | 6.2 | +10.8 % | +0.0 % | +1.3 % | +0.0 % | -0.0 % | +0.0 % | 6.8 | +239.3 % | +0.0 % | +2.0 % | +0.0 % | -0.0 % | +0.0 % |
| Coil and spine loss | 58.2 | +1.6 % | +0.0 % | +1.5 % | +0.1 % | -0.0 % | +0.0 % | 62.2 | +252.5 % | +0.0 % | +2.8 % | +0.1 % | -0.0 % | +0.0 % |
| Other parts of the oscillator deck | 17.7 | -1.1 % | +0.0 % | +1.5 % | +1.6 % | -0.0 % | +0.0 % | 18.9 | +210.7 % | +0.0 % | +2.9 % | +1.6 % | -0.0 % | +0.0 % |
| Proportional pump | 175.8 | +0.0 % | +0.0 % | +0.0 % | +0.1 % | -0.0 % | +0.0 % | 113.2 | +0.0 % | +0.0 % | +0.0 % | +0.1 % | -0.0 % | +0.0 % |
| Integral pump | 245.3 | +0.0 % | +0.0 % | +0.0 % | +0.1 % | -0.0 % | +0.0 % | 213.4 | +0.0 % | +0.0 % | +0.0 % | +0.0 % | -0.0 % | +0.0 % |
| Bias cell through the pumps | 31.3 | +0.0 % | +0.0 % | +0.0 % | +1.2 % | -0.0 % | +0.0 % | 19.6 | +0.0 % | +0.0 % | +0.0 % | +0.2 % | -0.0 % | +0.0 % |
| Loop-filter resistor | 30.3 | +0.0 % | +0.0 % | +0.0 % | +0.0 % | -0.0 % | +0.0 % | 21.3 | +0.0 % | +0.0 % | +0.0 % | +0.0 % | -0.0 % | +0.0 % |
| Integral node | 0.001 | +0.0 % | +0.0 % | +0.0 % | +0.0 % | -0.0 % | +0.0 % | 0.001 | +0.0 % | +0.0 % | +0.0 % | +0.0 % | -0.0 % | +0.0 % |
| Other loop parts | 0.005 | +0.0 % | +0.0 % | +0.0 % | +8.1 % | -0.0 % | +0.0 % | 0.003 | +0.0 % | +0.0 % | +0.0 % | +12.8 % | -0.0 % | +0.0 % |
| Reference floor | 93.9 | +0.0 % | +0.0 % | +0.0 % | +0.0 % | -0.0 % | +0.0 % | 86.2 | +0.0 % | +0.0 % | +0.0 % | +0.0 % | -0.0 % | +0.0 % |
| Dividers and PFD | 20.7 | +0.0 % | +0.0 % | +0.0 % | +0.0 % | -0.0 % | +0.0 % | 15.6 | +0.0 % | +0.0 % | +0.0 % | +0.0 % | -0.0 % | +0.0 % |
| Total | 874.9 | -0.0 % | +0.1 % | +0.5 % | +0.1 % | -0.0 % | +0.0 % | 1399.9 | +61.5 % | -0.0 % | +0.4 % | +0.2 % | -0.0 % | +0.0 % |

Both corners failed the check, for these reasons:
- The tail row moved 0.14 % or less at tt and 0.24 % or less at fast for every term, so the tail's read window is converged and the 6 % move of the design review came from elsewhere (see below).
- With the kicks 14 cycles apart the 126 ns run at 4 ps took 12 of its 32 kicks wrongly (from none to 1.63 of their charge), because the simulator kept timepoints either side of a kick's peak and none on it. At fast that tripled the oscillator rows. The short runs at 2 and 4 ps took every kick whole. The check now stops on such a run (failure note "ISF kicks stepped over by the transient"), so the isf term is not shown converged at either corner.
- Halving the 4 ps step moved the pair's row by 3.9 % at tt and 3.4 % at fast, and bank, coil and other oscillator parts by up to 2.9 % at fast. The kicked transient therefore stays at 2 ps. The tail run moved 0.2 % and keeps 4 ps.
- The sweep term moved `loop_other` by 8 % at tt and 13 % at fast. That row is 0.005 fs, so the change is of no weight, but the check counts it.
- The varactors' row moved 10.8 % with the isf term at tt, on a run with the wrong kicks.

### Second record, kicked run at 2 ps

The second record ran on the code of commit e8d25cc (the noise step as it is now: the kicked transient at 2 ps with its kicks' charge checked, the tail run at 4 ps), each corner on one bench run of the same code (`TOMVARA_CORNER=tt python3 benches/model.py`, then `--convergence`; the same at fast). The bench runs gave `jitter_ps` 0.878 at tt and 1.403 at fast. Every kick of every run, the 126 ns isf run among them, was taken within 5 % of its charge. Figures are base in fs and the change with each term doubled (the step term halves both largest steps, to 1 and 2 ps).

| Row | tt base | isf | tail | step | sweep | grid | lock | fast base | isf | tail | step | sweep | grid | lock |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Cross pair | 250.5 | -3.91 % | +0.00 % | +0.08 % | -0.00 % | -0.00 % | +0.00 % | 374.4 | -4.71 % | +0.00 % | +1.93 % | -0.00 % | -0.00 % | +0.00 % |
| Tail and its bias | 775.5 | -0.04 % | +0.13 % | +0.11 % | +0.16 % | -0.00 % | +0.00 % | 1325.3 | -0.01 % | -0.03 % | +0.21 % | +0.24 % | -0.00 % | +0.00 % |
| Bank switches | 27.4 | -0.53 % | +0.00 % | +0.70 % | +0.21 % | -0.00 % | +0.00 % | 28.8 | -1.50 % | +0.00 % | +1.10 % | +0.53 % | -0.00 % | +0.00 % |
| Varactors | 6.2 | +2.12 % | +0.00 % | +0.83 % | +0.01 % | -0.00 % | +0.00 % | 6.9 | +0.83 % | +0.00 % | +1.23 % | +0.01 % | -0.00 % | +0.00 % |
| Coil and spine loss | 58.9 | -0.03 % | +0.00 % | +0.75 % | +0.14 % | -0.00 % | +0.00 % | 63.9 | -1.12 % | +0.00 % | +1.34 % | +0.14 % | -0.00 % | +0.00 % |
| Other parts of the oscillator deck | 17.9 | +0.23 % | +0.00 % | +0.81 % | +1.55 % | -0.00 % | +0.00 % | 19.4 | -0.93 % | +0.00 % | +1.35 % | +1.60 % | -0.00 % | +0.00 % |
| Proportional pump | 175.8 | +0.00 % | +0.00 % | +0.00 % | +0.13 % | -0.00 % | +0.00 % | 113.1 | +0.00 % | +0.00 % | +0.00 % | +0.09 % | -0.00 % | +0.00 % |
| Integral pump | 245.1 | +0.00 % | +0.00 % | +0.00 % | +0.07 % | -0.00 % | +0.00 % | 213.2 | +0.00 % | +0.00 % | +0.00 % | +0.04 % | -0.00 % | +0.00 % |
| Bias cell through the pumps | 31.3 | +0.00 % | +0.00 % | +0.00 % | +1.15 % | -0.00 % | +0.00 % | 19.6 | +0.00 % | +0.00 % | +0.00 % | +0.22 % | -0.00 % | +0.00 % |
| Loop-filter resistor | 30.3 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 21.3 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Integral node | 0.0 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 0.0 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Other loop parts | 0.0 | +0.00 % | +0.00 % | +0.00 % | +8.08 % | -0.00 % | +0.00 % | 0.0 | +0.00 % | +0.00 % | +0.00 % | +12.81 % | -0.00 % | +0.00 % |
| Reference floor | 93.8 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 86.2 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Dividers and PFD | 20.7 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 15.6 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Total | 878.0 | -0.34 % | +0.10 % | +0.10 % | +0.14 % | -0.00 % | +0.00 % | 1403.1 | -0.34 % | -0.03 % | +0.33 % | +0.22 % | -0.00 % | +0.00 % |

The check failed at both corners again, on three rows:
- The pair's row moved by 3.9 % at tt and 4.7 % at fast with the isf term, and the varactors' by 2.1 % at tt. The longer run places the kicks at other points of the cycle, as the pulse start did (below), so this is the spread of the twelve-sample ISF fit on these rows. The pair's row carries 8 and 7 % of the total's square at tt and fast, and the total moved 0.34 % at both corners.
- `loop_other` moved 8 and 13 % with the sweep term, on a row of under 0.01 fs.
- Every other row moved under 2 % with every term. The step term is now converged: halving the 2 ps step moved no row by 2 % or more (1.93 % on the pair at fast).

The tail row, which the design review found moving 6 %, moved under 0.25 % with every term at both corners, and so did the total `jitter_ps` within 0.34 %. The pending list carries the check's failure under the key `noise-convergence`.

### Third record, present code

The third record ran on the noise step of commit 83f2e02 (the kick fit's tails of 0.2 and 0.6 ns on a baseline of order 8, the first kick at 10 ns, twelve kicks a tank node, the pumps' deck at 8 points a decade), at tt, slow and fast, each on the fits of one bench run of the cells of commit 9778521 (`TOMVARA_CORNER=<corner> python3 benches/model.py`, then `--convergence`; the fits do not depend on the noise step). Figures are base in fs and the change with each term doubled.

| Row | tt base | isf | tail | step | sweep | grid | lock | slow base | isf | tail | step | sweep | grid | lock | fast base | isf | tail | step | sweep | grid | lock |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Cross pair | 234.3 | +0.57 % | +0.00 % | +1.26 % | -0.00 % | -0.00 % | +0.00 % | 144.6 | -1.22 % | +0.00 % | +9.00 % | -0.00 % | -0.00 % | +0.00 % | 345.7 | -0.80 % | +0.00 % | +0.02 % | -0.00 % | -0.00 % | +0.00 % |
| Tail and its bias | 774.4 | -0.03 % | +0.14 % | +0.12 % | +0.16 % | -0.00 % | +0.00 % | 313.9 | -0.11 % | +0.40 % | +0.73 % | +0.12 % | -0.00 % | +0.00 % | 1324.8 | -0.00 % | -0.03 % | +0.21 % | +0.24 % | -0.00 % | +0.00 % |
| Bank switches | 26.9 | -0.36 % | +0.00 % | +0.35 % | +0.21 % | -0.00 % | +0.00 % | 23.3 | -0.37 % | +0.00 % | +1.09 % | +0.58 % | -0.00 % | +0.00 % | 27.6 | -0.45 % | +0.00 % | -0.01 % | +0.53 % | -0.00 % | +0.00 % |
| Varactors | 6.3 | +0.03 % | +0.00 % | +0.38 % | +0.01 % | -0.00 % | +0.00 % | 5.9 | +0.26 % | +0.00 % | -0.03 % | +0.01 % | -0.00 % | +0.00 % | 6.7 | -0.11 % | +0.00 % | +0.20 % | +0.01 % | -0.00 % | +0.00 % |
| Coil and spine loss | 58.0 | -0.21 % | +0.00 % | +0.35 % | +0.14 % | -0.00 % | +0.00 % | 49.0 | -0.25 % | +0.00 % | +0.32 % | +0.15 % | -0.00 % | +0.00 % | 61.4 | -0.32 % | +0.00 % | +0.08 % | +0.14 % | -0.00 % | +0.00 % |
| Other parts of the oscillator deck | 17.7 | -0.19 % | +0.00 % | +0.40 % | +1.56 % | -0.00 % | +0.00 % | 14.3 | -0.22 % | +0.00 % | +0.27 % | +1.75 % | -0.00 % | +0.00 % | 18.7 | -0.31 % | +0.00 % | +0.11 % | +1.60 % | -0.00 % | +0.00 % |
| Proportional pump | 175.9 | +0.00 % | +0.00 % | +0.00 % | +0.01 % | -0.00 % | +0.00 % | 266.1 | +0.00 % | +0.00 % | +0.00 % | +0.01 % | -0.00 % | +0.00 % | 113.2 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Integral pump | 245.0 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 272.7 | +0.00 % | +0.00 % | +0.00 % | +0.01 % | -0.00 % | +0.00 % | 213.2 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Bias cell through the pumps | 31.8 | +0.00 % | +0.00 % | +0.00 % | +0.09 % | -0.00 % | +0.00 % | 48.3 | +0.00 % | +0.00 % | +0.00 % | +0.16 % | -0.00 % | +0.00 % | 19.7 | +0.00 % | +0.00 % | +0.00 % | +0.02 % | -0.00 % | +0.00 % |
| Loop-filter resistor | 30.3 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 41.6 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 21.3 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Integral node | 0.0 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 0.0 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 0.0 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Other loop parts | 0.0 | +0.00 % | +0.00 % | +0.00 % | +0.62 % | -0.00 % | +0.00 % | 0.0 | +0.00 % | +0.00 % | +0.00 % | +0.56 % | -0.00 % | +0.00 % | 0.0 | +0.00 % | +0.00 % | +0.00 % | +0.70 % | -0.00 % | +0.00 % |
| Reference floor | 93.9 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 101.3 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 86.2 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Dividers and PFD | 20.7 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 30.2 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % | 15.6 | +0.00 % | +0.00 % | +0.00 % | +0.00 % | -0.00 % | +0.00 % |
| Total | 872.5 | +0.02 % | +0.11 % | +0.19 % | +0.13 % | -0.00 % | +0.00 % | 532.0 | -0.13 % | +0.14 % | +0.95 % | +0.05 % | -0.00 % | +0.00 % | 1395.1 | -0.05 % | -0.03 % | +0.19 % | +0.22 % | -0.00 % | +0.00 % |

At tt and fast every row moved under 2 % with every term: 1.56 and 1.60 % at most, on the other oscillator parts with the held deck's points doubled, and the total 0.19 and 0.22 %. At slow the pair's row moved 9.0 % with the kicked run's step halved (bank 1.1 %, total 0.95 %), though 1.2 % with the run doubled. The changes that led here, each tried at slow first:

| Noise step | slow: pair's row, isf term | step term | tt and fast, worst row |
|---|---|---|---|
| tails 0.2 and 0.6 ns, first kick at 7 ns, twelve kicks (commit 1c6bfc4) | -3.23 % | -0.73 % | under 1.6 % with every term |
| the same, four harmonics | -3.67 % | | |
| the same, tails 0.3 and 1 ns | -6.36 % | | |
| the same, tails 0.15 and 0.45 ns | -1.83 % | | |
| the same, sixteen kicks a tank node | -2.30 % | | |
| first kick at 10 ns (commit 1edaf55) | -1.22 % | +9.00 % | under 1.6 % with every term |
| first kick at 12 ns | +0.44 % | +13.66 % | |
| first kick at 10 ns, sixteen kicks (commit 7d7a2f4) | -1.01 % | -0.86 % | step term: 3.1 % at tt, 6.4 % at fast (small tank rows), pair's row 3.7 % at fast |
| the same, kicks of 8 ps | -0.77 % | -0.42 % | step term: 7.2 % at tt, 6.3 % at fast (small tank rows) |
| first kick at 10 ns, twelve kicks of 8 ps | -0.91 % | +15.46 % | under 1.7 % (isf and step terms) |

The pumps' points a decade were found the same way at tt: the drivers' row (under 0.01 fs) moved 8.1 % from 2 a decade, 2.5 % from 4 and 0.6 % from 8.

So the noise step keeps twelve kicks, which hold the fast corner, where the jitter row has least margin, and the step term at slow stays open under the pending key `noise-convergence`. Which kicks the fit reads differently at a finer step depends on where they fall in the cycle, and the fit has one sample to spare over its eleven terms; the total moved under 1 % in every run above.

### The pair's row and the start state

With the start-up pulse instead of the `.ic` the pair's row at tt went from 242.5 to 250.6 fs (+3.3 %), both at 2 ps and on the same fits. The settled cycle before the first kick is the same in both runs within 0.1 % (amplitude 1.126 V, tail node 1.1244 V, centre-tap current 3.45 mA, frequency 4.0029 GHz), and every kick was taken whole in both. The oscillator's phase at 7 ns differs, so the kicks land 2.58 rad later in the cycle and each node's twelve samples fall on other points of the ISF. The node ISF rms moved 0.4 to 4.9 %. The pair's row moves by as much when only the step changes (3.9 % at tt), so we read the 3.3 % as the spread of the ISF fit on this row and not as a change of the oscillator's state.

### The tail row in the design review

At fast the tail row moved by 6 % when the oscillator fits' transients went from 15 to 9 ns. Its own run's window and step are converged (above), so the change comes through the fits, which set the operating point and the loop's shaping. The convergence check does not double the fits' windows, which are set in the oscillator's characterisation.

## Figure of merit

At tt the oscillator alone has L(1 MHz) = -102.5 dBc/Hz at 4.003 GHz on 6.19 mW (supply times the centre tap's current), so FOM = L - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW) = -166.6 dB (extracted tank, bench alone at tt on commit c04adc6). The paper "Design and Simulation of Low Phase Noise Voltage-Controlled Oscillator" gives -106.4 dBc/Hz at 1 MHz from 5.5 GHz on 7.592 mW (section IV, Table III), which is -172.4 dB. The tail's frequency modulation, now led by the gate filter's resistor, still sets most of the 5.8 dB gap.

## Extracted tank, sign-off

The final sign-off run fills this table from `model.jitter_ps`, `model.pn_1mhz_dbc` and `model.oscillator_fom_db`. An extracted tank numbers its devices, so the split by source reads them by their nets.

| Figure | tt | slow | fast |
|---|---|---|---|
| `jitter_ps` | | | |
| `pn_1mhz_dbc` | | | |
| `oscillator_fom_db` | | | |

## Cost

The noise step adds one ISF transient of about 63 ns, one tail run of 17 ns, 36 `.noise` analyses of the held oscillator, two of the pumps and two operating points for the poly bodies. It runs beside the study on a pool sized from the usable CPUs. The split below is the bench at tt on one core (`TOMVARA_CORNER=tt taskset -c 2 python3 benches/model.py` on commit 70fb0d5, still with two tail runs of 10 ns), which took 1376 CPU seconds in all.

| Part | CPU seconds |
|---|---|
| Oscillator tuning and bank runs of the fits, with their calibrations | 797 |
| Pump characterisation | 249 |
| Divider chain | 17 |
| Monitor, hold and preset | 23 |
| ISF transient | 171 |
| Tail runs | 55 |
| Held and pump `.noise` analyses, with their calibration | 23 |
| Study in Python, numba compile included | 26 |
| Noise step in Python and its lock | 12 |

The bench at fast on commit 5ef96ff took 1322 CPU seconds on core 2. The ngspice runs of the noise step at both steps come from the convergence runs on commit dac49fc (one process each on core 2, each run's own CPU time).

| ngspice run | tt, 2 ps | tt, 4 ps | fast, 2 ps | fast, 4 ps |
|---|---|---|---|---|
| ISF transient | 149.0 | 112.2 | 144.7 | 84.7 |
| Tail run | 46.9 | 29.1 | 56.4 | 25.4 |
| Held `.noise`, with the poly bodies | 18.8 | | 24.2 | |
| Pump `.noise` and source calibration | 3.3 | | 2.6 | |

The step was 2 ps for both transients before. The ISF transient keeps 2 ps because 4 ps moved the pair's row by 3.9 % (section Convergence), and the tail run moves to 4 ps. That takes the noise step's ngspice time from 218 to 200 CPU seconds at tt and from 228 to 197 at fast. Fewer kicks would not keep the fit, since twelve kicks a tank node are the least that carry five harmonics. The tail run could share the kicked deck after its last kick, which would save only its 6 ns start-up.

## Limits

- Only thermal and flicker noise of the kit's devices and resistors are counted. Gate-induced and shot noise are not.
- The held nodes freeze the tank at each bias point, so a device's noise is its small-signal noise there. The bank's nodes and the divider's inputs follow from the operating point, not from the transient.
- The divider and PFD term rests on assumed node capacitances. It is small against the rest at every corner.
- The kicks' recovery tails overlap at seven cycles' spacing, so the ISF depends on the two time constants chosen. Other pairs of time constants moved a node's ISF rms by up to 20 % at tt and by up to a factor of two at slow, where the fit leaves 6 fs rms. On the extracted tank of commit f713375 the pair's row went from 0.27 to 0.53 ps between 40 kicks eight cycles apart and the present setting. The tail's low-frequency path, most of the total, does not use the ISF.
- The budget is taken at one operating point a corner, not at the crossings or across the reference range.
- The ISF's run length and kick spacing are not shown converged: with both doubled the pair's row moved 3.9 % at tt and 4.7 % at fast (section Convergence), the spread of the ISF fit when the kicks fall on other points of the cycle.
