# Hold over temperature on one code

The specification asks that, after the band search at either temperature end, lock is held on that code through a ramp to the other end. The model bench judges that on the phase-domain model (rows integral_cover and ramp_unlocks, model note). `make hold` adds transistor evidence: at tt, slow and fast it runs the whole transistor deck of `benches/cycles.py` (ten reference cycles from lock, regulator included) at one temperature end, on the bank code and the vi that the model's search and lock picked at the other end. It says where vi has to sit on that code at the far end, whether that lies inside the vi monitor's window, and whether the deck's own monitor raises a flag. The runs below are on the current tank, whose integral range is known to be short of the drift.

## What the runs show

- **Heated (searched at -40 C, run at 125 C): vi leaves the window at every corner.** On the code searched cold, the tank at 125 C runs 124 MHz (fast) to 174 MHz (slow) below 4 GHz, which matches the model within 2.9 MHz. The code's own fit at 125 C needs vi at 0.986 V at fast, and at tt and slow it does not reach 4 GHz inside its span at all (up to 1.000 V). The deck put vi at 0.980 to 1.015 V, 27 to 62 mV past the `vi_hi` trip (0.953 V), and the deck's monitor raised `vi_hi` at all three corners. At tt and slow the ten cycles still run 2.7 and 7.8 MHz slow, with vp at 0.62 and 0.68 V (rest 0.47 V) carrying what vi cannot. The logic takes a raised `vi_hi` as a sticky loss of lock. So a part that is searched cold and then heated loses lock at every corner on this tank, which agrees with the model's rows (ramp_unlocks 41, 48 and 34; integral_cover 0.77, 0.69 and 0.87 at tt, slow and fast in the model benches these runs read).
- **Cooled (searched at 125 C, run at -40 C): vi stays inside, by a few tens of millivolts.** On the code searched hot, the tank at -40 C runs 120 to 155 MHz above 4 GHz. The deck put vi at 0.276 to 0.297 V, 28 to 50 mV above the `vi_lo` trip (0.247 V), and no flag was raised. The ten cycles still run 6.9 to 8.8 MHz fast, though, so vi has further to fall. Each code's fit at -40 C puts 4 GHz at 0.259 V (fast), 0.260 V (tt) and 0.273 V (slow), which is 11, 13 and 26 mV inside the trip. That is the margin of a nominal part, with the comparators' offsets as simulated and no mismatch.
- **No miscounts.** `count_error` is 0 in all six runs. Ten cycles at 9 MHz error or less move the phase by about 0.2 ns, so the deck is too short to show a slip. What fails is the window.
- **The sign rows here come from how the deck starts, not from the hold.** `sign_errors` is 10 of 10 in every heated run and 4 to 7 in the cooled ones. The cycles deck moves vi by ideal current pulses within about 2 ns of the warm-up's end. In the cycles bench that move is a few millivolts; here it is 0.33 to 0.47 V. The integral pump's dummy node (`cells/cp.spice`: 1 pF MIM plus the 1 pF Miller capacitor, its follower's currents scaled from the pump's `ib`) follows at 1.7 to 2.8 V/us over the counted cycles. It therefore still lags vi by 0.25 to 0.40 V at the first counted cycle and by 0.03 to 0.25 V at the last. Each steering edge shares charge between the switch nodes and vi. The resulting step of vi less vosc is -0.96 to -1.14 mV a cycle at first for heated (+0.35 to +0.40 mV for cooled), opposite in sign to the correction, and it shrinks as the lag does. A cycle's own pump charge is 0.2 mV at most (28 to 49 uA times a phase error of up to 0.3 ns, on 36 to 46 pF). In a 10 C/ms ramp vi moves about 0.2 uV a cycle and the dummy tracks it, so these sign errors say nothing about the loop's correction in a ramp. A sign row that means something here would need the deck to wait for the dummy (some 15 to 25 more cycles) or to start vi near where the far end needs it.
- **vi lands short of the fit's vi because vosc moves.** The correction reads vi against vss. Its charge pulls vosc by 16 to 24 mV through Cint, and as the regulator recovers, vi follows vosc back, because Cint holds vi less vosc. That is why the cooled runs settle 16 to 24 mV above the fit's vi, alongside the dummy's charge. The monitor's taps come from vosc, and vosc ends within 12 mV of 1.42 V, which moves the trips by about 8 mV at most. Neither shift changes a verdict above.

## How the runs are made

- The code and vi come from the model bench's parameter file at the corner (`build/run/model/CORNER/model_parameters.json`, fitted on transistors at -40, 27 and 125 C). `acquire` of `benches/model.py` runs the RTL's band search with preset high and then releases the loop at the nominal 125 MHz (the only reference the cycles deck places). The settled vi is the mean of the last 512 of 12288 cycles. A search that ends in cal_fail, a model that never locks, or a settled vi outside the window at the search's own end would be recorded as a failed case without a deck run. None occurred.
- At the other end, the code is fitted again on transistors at that temperature (`operating.code_fit`, as `tuning_fit` fits the cycles bench's code: 11 vi points over the centre plus or minus 0.4 V and vp at rest plus or minus 0.15 V). The cycles deck then runs with the corner's header at that temperature (process, supply and passives stay at the corner's), its `.ic` on vi at the model's vi. The gain for its vi correction is the fit's secant from that vi to where the fit gives 4 GHz, or to the end of the span when 4 GHz lies beyond it, so the correction lands where the transistor oscillator needs vi. The deck also saves `vi_hi`, `vi_lo` and the integral pump's dummy node. The cycles bench's own deck and figures are unchanged (`benches/cycles.py` only splits its run and analysis into functions).
- Inside the window means the trip_low level below the settled vi below the trip_high level, where the settled vi is the mean over the last counted cycle and the trips are the model's fitted levels at the run's temperature (`monitor.characterise`: vi_mon on the bias cell, vosc held at 1.42 V). A case holds when vi is inside, neither flag is raised, and `count_error` and `sign_errors` are 0.
- Cost, one ngspice thread a run: the model's search and lock take 0 to 3 CPU-s (numba's compilation in the first), the far-end fit 28 to 35 CPU-s and the deck 224 to 340 CPU-s, so a corner takes 547 to 659 CPU-s. On two CPUs (6 and 7), `make hold` took 20 minutes of wall time and 1832 CPU-s with the model parameters in place. A model bench that has to be made costs 404 to 419 CPU-s more a corner, about 4.5 minutes on two CPUs.
- To run it again, for example on a redrawn tank, use `make hold` (set `HOLD_CORNERS` for a subset). The Makefile makes missing model parameters. Its rule is order-only on the extraction, so `tools/hold.py` runs the model bench again for any corner whose parameters were fitted on other cells than the present ones (its `cells.spice` against today's). The results below come from the model benches on the cells and tank of 13259f3, which are unchanged in the bench's commit. Two runs, on c397df7 and 644a622, gave the same figures.

## Results

<!-- results: generated by tools/hold.py (make hold) from build/run/hold/*/hold.json; do not edit -->

Generated by `tools/hold.py` from each corner's `build/run/hold/CORNER/hold.json`, command `make hold`.

### tt

Model parameters from model bench at tt (`model_parameters.json`), bench run on 644a622, 625 CPU-s in all.

| Direction | Code | vi start (V) | vi settled (V) | Trips low / high at the run (V) | count_error | sign_errors | Inside window | Monitor flags | Held | Note |
|---|---|---|---|---|---|---|---|---|---|---|
| heated (searched at -40 C, run at 125 C) | 10 | 0.5930 | 0.9944 | 0.2481 / 0.9531 | 0 | 10 | no | vi_hi | no | vi settles at 0.9944 V at 125 C, outside the window 0.2481 to 0.9531 V; the deck's monitor raises vi_hi; sign_errors 10 of 10 cycles |
| cooled (searched at 125 C, run at -40 C) | 4 | 0.5994 | 0.2812 | 0.2471 / 0.9540 | 0 | 6 | yes | none | no | sign_errors 6 of 10 cycles |

| Direction | Warm-up error, deck / model (MHz) | vi the fit needs (V) | vi step (V) | vosc settled (V) | vp settled (V) | Error over the ten cycles (MHz) | Dummy less vi, first / last cycle (mV) | Step of vi less vosc, first / last cycle (mV) | CPU-s: model / fit / deck |
|---|---|---|---|---|---|---|---|---|---|
| heated | -151.07 / -148.23 | beyond 1.0000 | +0.4303 | 1.4216 | 0.6204 | -2.71 | -350.45 / -164.24 | -1.08 / -0.49 | 3 / 28 / 246 |
| cooled | +138.83 / +138.83 | 0.2604 | -0.3376 | 1.4186 | 0.4110 | +7.90 | +275.51 / +92.19 | +0.37 / +0.12 | 0 / 30 / 317 |

### slow

Model parameters from model bench at slow (`model_parameters.json`), bench run on 644a622, 547 CPU-s in all.

| Direction | Code | vi start (V) | vi settled (V) | Trips low / high at the run (V) | count_error | sign_errors | Inside window | Monitor flags | Held | Note |
|---|---|---|---|---|---|---|---|---|---|---|
| heated (searched at -40 C, run at 125 C) | 10 | 0.5851 | 1.0154 | 0.2477 / 0.9534 | 0 | 10 | no | vi_hi | no | vi settles at 1.0154 V at 125 C, outside the window 0.2477 to 0.9534 V; the deck's monitor raises vi_hi; sign_errors 10 of 10 cycles |
| cooled (searched at 125 C, run at -40 C) | 5 | 0.6251 | 0.2970 | 0.2468 / 0.9540 | 0 | 7 | yes | none | no | sign_errors 7 of 10 cycles |

| Direction | Warm-up error, deck / model (MHz) | vi the fit needs (V) | vi step (V) | vosc settled (V) | vp settled (V) | Error over the ten cycles (MHz) | Dummy less vi, first / last cycle (mV) | Step of vi less vosc, first / last cycle (mV) | CPU-s: model / fit / deck |
|---|---|---|---|---|---|---|---|---|---|
| heated | -173.98 / -173.37 | beyond 1.0000 | +0.4650 | 1.4153 | 0.6804 | -7.80 | -403.86 / -249.81 | -1.14 / -0.72 | 3 / 28 / 224 |
| cooled | +155.16 / +157.46 | 0.2732 | -0.3493 | 1.4180 | 0.3940 | +8.77 | +296.53 / +163.57 | +0.35 / +0.17 | 0 / 28 / 263 |

### fast

Model parameters from model bench at fast (`model_parameters.json`), bench run on 644a622, 659 CPU-s in all.

| Direction | Code | vi start (V) | vi settled (V) | Trips low / high at the run (V) | count_error | sign_errors | Inside window | Monitor flags | Held | Note |
|---|---|---|---|---|---|---|---|---|---|---|
| heated (searched at -40 C, run at 125 C) | 9 | 0.6216 | 0.9803 | 0.2484 / 0.9529 | 0 | 10 | no | vi_hi | no | vi settles at 0.9803 V at 125 C, outside the window 0.2484 to 0.9529 V; the deck's monitor raises vi_hi; sign_errors 10 of 10 cycles |
| cooled (searched at 125 C, run at -40 C) | 2 | 0.5853 | 0.2755 | 0.2478 / 0.9537 | 0 | 4 | yes | none | no | sign_errors 4 of 10 cycles |

| Direction | Warm-up error, deck / model (MHz) | vi the fit needs (V) | vi step (V) | vosc settled (V) | vp settled (V) | Error over the ten cycles (MHz) | Dummy less vi, first / last cycle (mV) | Step of vi less vosc, first / last cycle (mV) | CPU-s: model / fit / deck |
|---|---|---|---|---|---|---|---|---|---|
| heated | -124.41 / -123.23 | 0.9859 | +0.3803 | 1.4318 | 0.5851 | -0.16 | -293.67 / -72.13 | -0.96 / -0.16 | 3 / 31 / 250 |
| cooled | +120.11 / +119.75 | 0.2593 | -0.3274 | 1.4201 | 0.4372 | +6.90 | +246.01 / +30.04 | +0.40 / +0.02 | 0 / 35 / 340 |

<!-- end of generated results -->
