# Phase-domain model

The model (`tomvara/model.py`) steps the loop once per reference period T = 1/fref with numba. Its state is the phase error e (fb minus ref in seconds, positive when fb lags), vp, vi, the bank code, the junction temperature and the slip count. Every parameter comes from transistor runs that the bench makes at its own corner at -40, 27 and 125 C (see Fits below), and every figure it prints comes from the model.

## Equations

One reference cycle runs these steps in order.

1. PFD pulses. Both outputs rise at their own edge and reset together t_rst after the later one, so w_up = t_rst + max(e, 0) and w_dn = t_rst + max(-e, 0). The cycle is cut into three segments: the leading part of length |e|, the overlap of length t_rst, and the rest of the period.
2. Pump currents. In the leading part the proportional pump gives I_p,up (e > 0) or -I_p,dn (e < 0). In the overlap it gives I_p,up - I_p,dn + q_p0/t_rst, so that a cycle's charge is Q = I_up w_up - I_dn w_dn + q0. The integral pump follows the same rule with its own currents and offset charge. With cp_en low both give nothing.
3. vi. vi moves linearly on Cint in each segment with the pump current less the leakage current I_leak, and is clamped to 0 and vdd at each segment's end. With preset high vi is held at the measured preset level.
4. vp. lf_prop is R (Thevenin, to its rest point v_rest) parallel Cp, with the small varactor in Cp. On each segment of constant current i, vp_end = v_inf + (vp - v_inf) exp(-t/(R Cp)) with v_inf = v_rest + i R, and the integral of vp - v_rest over the segment is (v_inf - v_rest) t + (vp - v_inf) R Cp (1 - exp(-t/(R Cp))).
5. Oscillator. The tank is L (C_bank(code) + C_vi(vi) + C_vp(vp)), so

       F(code, vi) = (1/f_code^2 + P(code, vi - vi_centre))^(-1/2)
       f = F(code, vi) + Kp (F / f_kp)^3 (vp - v_rest)

   where f_code is the code's frequency with vi at the centre and vp at rest, P is a polynomial with no constant term (one per fitted code, interpolated linearly in code between them and held at the end codes), and Kp is the small varactor's gain measured at the frequency f_kp. The factor (F/f_kp)^3 is the tank's own scaling of a fixed capacitance step. Outside the fitted vi span P is held at its edge value, so the fit is never extrapolated. The cycle's phase advance in oscillator cycles is

       Phi = F(vi0) T + Ki A_i + Kp (F/f_kp)^3 A_p

   with vi0 the cycle's starting vi, Ki = dF/dvi at vi0, A_i the integral of vi - vi0 and A_p the integral of vp - v_rest over the three segments.
6. Divider. e_next = e + (N - Phi)/(N fref), N = 32. The divider chain's latency is a constant shift of the fb edge and is folded into the starting phase.
7. Slips. When e leaves (-T, T) it is moved one period towards zero. A lag past T loses an fb edge (slip count -1), a lead past -T adds one (+1). The fb edges seen by the lock detector follow: one a cycle at kT + e_k, none in a cycle that lost one, two in a cycle that gained one, and fb_half rises on every second fb edge, half a ref_half cycle from the ref_half edge.
8. Monitor. vi_hi is set when vi reaches the measured rising trip and cleared below the measured release level, and vi_lo likewise at the falling trip.
9. Temperature. Every fitted quantity is known at -40, 27 and 125 C and is taken at the cycle's temperature from the quadratic through the three points. The temperature is held inside -40 to 125 C.

The model's jitter transfer, taken from the z-transform of its own response to a small phase step, equals the sampled linear loop of `tomvara/linear.py` with the same gains to 0.1 % (`tests/test_model.py`).

## Parameter file

`model_parameters.json` in the bench's run folder holds one object. `model.load_parameters` refuses a missing or garbled file, a missing key and any number that is not finite.

| Key | Meaning |
|---|---|
| `run`, `corner`, `vdd`, `fref_nominal_hz`, `ratio` | the bench run that made the file, its corner, supply, nominal reference and N |
| `temperatures_c` | [-40, 27, 125] |
| `vi_centre_v`, `vi_span_v` | centre of the vi fit (lf_int's preset, 0.4225 of `vosc`) and the fitted span |
| `vi_codes` | the codes that carry a vi polynomial |
| `"-40"`, `"27"`, `"125"` | one table per temperature, keys below |

| Key of a temperature's table | Meaning |
|---|---|
| `bank_hz` | 16 frequencies, vi at the centre and vp at rest |
| `vi_poly` | one polynomial P per code of `vi_codes`, highest power first, in 1/Hz^2 against vi - vi_centre |
| `kp_hz_per_v`, `kp_reference_hz` | Kp and the frequency it was measured at |
| `ip_up_a`, `ip_dn_a`, `ii_up_a`, `ii_dn_a` | each pump's currents as delivered into its filter |
| `q_p_offset_c`, `q_i_offset_c` | offset charge a cycle beyond the pulse-width model |
| `reset_s` | the PFD's reset pulse as the pumps see it |
| `r_ohm`, `v_rest_v`, `cp_f` | lf_prop's Thevenin resistance, rest point and capacitance with the small varactor |
| `cint_f`, `leak_a` | capacitance on vi with the large varactor, and the current drawn from vi |
| `vi_preset_v` | vi held by the preset |
| `trip_high_v`, `release_high_v`, `trip_low_v`, `release_low_v` | vi monitor levels, comparator offset included |
| `divider_delay_s` | the divider chain's latency |

`model.write_include(parameters, temperature, path)` writes the same table for one fitted temperature as a SystemVerilog include of `localparam` lines.

## Fits

The bench `model` (`benches/model.py`, through `tomvara/fits.py`) makes every parameter on transistors at its own corner, with the process, supply and passives of the corner and the junction at -40, 27 and 125 C in turn. Runs go two at a time.

| Quantity | Run | Fit |
|---|---|---|
| bank_hz | `oscillator.characterise` at all 16 codes at 27 C, vi at the centre and vp at rest; five codes (both end codes, the two vi codes and the one between) at -40 and 125 C | at -40 and 125 C, 1/f^2 is a quadratic in the 27 C code's 1/f^2 through the five codes, held within 3 MHz of each |
| vi_poly | vi at 0.22 and 0.45 V (scaled to vdd/1.8) either side of the centre on the codes nearest 4.15 and 3.85 GHz at 27 C, at each temperature | cubic in 1/f^2 with no constant term, out past the monitor's trips (0.40 V from centre at 1.8 V) |
| kp_hz_per_v | vp at rest +-0.1 V on the lower vi code, vi at the centre | two-sided slope |
| pump currents, offset charges, reset pulse, R, v_rest, Cp, Cint | `pumps.characterise` at each temperature | as that function returns them, Cp and Cint with the tank's varactors at the tank's DC level |
| trips and releases | `monitor.characterise` (vi_mon on the bias cell's ib_mon, vi ramped 0.3 V to vdd - 0.3 V and back over 40 us) | the four crossing levels |
| leak_a, vi_preset_v | operating points of lf_int, vi_mon and the large varactors, vi forced to the centre, then left to the preset | |
| divider_delay_s | `dividers.chain` at the corner's own temperature | the same value at all three temperatures, because it only places the starting phase |

A single 1/f^2 map of the bank does not hold over temperature. At tt the amplitude at code 8 moves from 0.97 V at -40 C to 1.23 V at 125 C, so each code's share of varactor capacitance moves with it, and a straight-line map left 9.3 MHz at the end codes. The quadratic map holds within 1.6 MHz.

The bench's cost was timed at slow (`TOMVARA_CORNER=slow /usr/bin/time -v python3 benches/model.py`): 634 CPU seconds, 412 s of wall time. The model runs take about 40 s of that, the rest is ngspice, with the 56 oscillator points at about 6.5 s each the largest part and the three pump characterisations next. That is about 6 % over the 10 CPU minutes we aimed at. The divider chain run (about 24 s at tt) was added after this timing, and two oscillator points at 27 C were dropped, so the bench now costs about 10.7 CPU minutes a corner.

## Rows

Each row is the worst over 33 references from 121.875 to 128.125 MHz (0.195 MHz steps) and over the three temperatures.

| Row | Figure | How it is computed |
|---|---|---|
| bandwidth_low, bandwidth_high | `bw_mhz`, printed as the lowest and the highest | search at the temperature, release, 12288 reference cycles of the model, then the -3 dB point of the sampled loop in `tomvara/linear.py` with Ki and Kp taken locally at the settled vi, the pumps' mean currents, the fitted R, Cp and Cint, and the reset pulse as the PFD delay |
| peaking | `peaking_db` | the same loop's largest gain |
| search_centre | `search_vint_offset_v` | distance of the settled vi (mean of the last 512 cycles) from vi's centre, after `control.band_search` with preset high and cp_en low, and lock by `control.LockDetector` |
| search_out_of_range | `out_of_range_misses` | searches at 100 and 150 MHz at each temperature that do not end in cal_fail |
| integral_cover | `int_cover_ratio` | for the code searched at each end, the frequency reach from the centre to the monitor's trip in the direction the drift moves vi, at the far end, over half the larger step beside the code plus the drift from -40 to 125 C |
| ramp_unlocks, ramp_slips, ramp_code_changes | same names | after search and lock at -40 C a ramp at 10 C/ms to 125 C, and the reverse from 125 C, 2.06 million reference cycles each, with the lock detector stepped on the model's own fb_half counts and monitor flags |
| ramp_headroom (stretch) | `ramp_headroom_v` | least distance of vi from 0.4 V or vdd - 0.4 V over the ramps |
| cold_start (stretch) | `cold_start_lock_us` | the sequencer's bias and oscillator waits, the search's own windows and the model's time from release to the lock flag |

The worst ramp's trajectory (time, temperature, vi, vp and phase error every 256 cycles) is written to `ramp_worst.csv` in the bench's run folder.

Some behaviour of these rows is not obvious:
- The sequencer never searches again once it is ready, so the code is held through a ramp and `ramp_code_changes` is 0 by construction. A ramp that runs out of integral range shows as an unlock, and as slips once the proportional path cannot hold the frequency either.
- The pumps' currents are held up to the rails in the model, which has no compliance limit. `ramp_headroom_v` is the worst ramp's vi distance from either rail less the 0.4 V the pumps are taken to need. A negative figure marks a stretch of ramp over which the model's pump currents are no longer to be trusted; it is not an unlock, which the monitor's trips decide.
- The lock detector is stepped only where its outputs can change. Stretches in which it is locked and sees one edge a cycle and quiet flags are passed over, and so is the tail of a ramp that holds a monitor flag to its end after lock was lost. `tests/test_model_bench.py` compares this against stepping every cycle.

## Results

The model's rows at each corner, from bench `model` in the sign-off run through the CI script on a clean clone of commit b01d389, on two CPUs. Every figure comes from the model fitted to that corner's transistor runs at -40, 27 and 125 C.

| Row | Specification's limit | tt | slow | fast |
|---|---|---|---|---|
| bandwidth_low, bandwidth_high (`bw_mhz`) | 1.4 to 2.6 MHz | 1.65 to 2.12 | 1.69 to 2.16 | 1.65 to 2.09 |
| peaking (`peaking_db`) | at most 1.5 dB | 0.76 | 0.63 | 0.97 |
| search_centre (`search_vint_offset_v`) | at most 0.2 V | 0.065 | 0.070 | 0.066 |
| search_out_of_range (`out_of_range_misses`) | 0 | 0 | 0 | 0 |
| integral_cover (`int_cover_ratio`) | at least 1 | 1.52 | 1.23 | 1.90 |
| ramp_unlocks | 0 | 0 | 0 | 0 |
| ramp_slips | 0 | 0 | 0 | 0 |
| ramp_code_changes | 0 | 0 | 0 | 0 |
| ramp_headroom (`ramp_headroom_v`, stretch) | reported | -0.003 | -0.053 | 0.043 |
| cold_start (`cold_start_lock_us`, stretch) | reported | 222.2 | 222.2 | 222.2 |

The integral range covers half a bank step plus the drift from -40 to 125 C at every corner, with slow the tightest (1.23). Every ramp therefore holds the code searched at its start with vi inside the monitor's trips: no unlock, no slip. No reference inside the range ends its search in cal_fail at any temperature, since each would count in `search_centre` as the centre's distance to the farther rail. At tt and slow the worst ramp takes vi 3 and 53 mV nearer a rail than the pumps' 0.4 V. The datasheet's section on start-up and calibration gives what makes up `cold_start`.

## Settling run against the model

The bench `loop` (`benches/loop.py`) goes on from its own characterisation to the settling run, which has transistor bias, PFD, pumps, filters and vi monitor around a behavioural oscillator and divider fitted at the same corner, with the tank's varactors and the top level's wire estimates on the control and clock nets. The model is then started exactly as the settling run: the same code, the same vi preset (2 MHz above the target), a 300 ps lag and the settling run's own oscillator fit (its quintic in vi refitted as a seventh-order 1/f^2 polynomial, its vp term read at the filter's rest point). Pump currents, offset charges, reset pulse, R, Cp, Cint, leakage and trips come from the same script's transistor runs at the corner's temperature, which is the only temperature the comparison uses, so the three tables of its parameter file are equal.

`model_error_pct` is the rms of the model's phase error less the settling run's over all 320 cycles, as a percentage of the settling run's own rms about zero. `hold_drift_ps` is the change of a straight line fitted to the last 32 cycles' phase error.

| Corner | hold_error_ps | hold_drift_ps | model_error_pct | Run |
|---|---|---|---|---|
| tt | 8.30 | 1.30 | 12.3 | `make lock` |
| slow | 9.30 | 0.94 | 11.1 | `TOMVARA_CORNER=slow python3 benches/loop.py` |
| fast | 9.09 | 1.88 | 15.8 | `TOMVARA_CORNER=fast python3 benches/loop.py` |

The figures come from the settling run and from the model, as named. `doc/lock_transient.png` shows both traces at tt.

To agree, the model needed each pump's measured charge against phase: its own up and down currents as delivered into the filter, and its offset charge a cycle beyond the pulse-width model. Without them it misses badly, as the table below shows for the same runs (model alone, the settling run's traces unchanged).

| Model variant | tt | slow | fast |
|---|---|---|---|
| measured currents and offset charges | 12 % | 11 % | 16 % |
| measured currents, no offset charges | 133 % | 102 % | 135 % |
| up and down currents equal, no offset charges | 52 % | 66 % | 32 % |
| planned currents (320 and 24 uA), no offset charges | 62 % | 68 % | 58 % |

Both offset charges matter. The integral pump's sets where the loop comes to rest, so without it the model settles near -51 ps at tt instead of +10 ps (114 %). The proportional pump's nets about -10 fC a cycle at zero phase error at tt, which pulls the oscillator down by about 1.3 MHz through R and Kp. That pull is why the settling run undershoots less than the linear loop predicts (V4 of the review record), and without it the model undershoots to -53 ps (36 %). The rest of the difference sits in the undershoot itself (-34 ps in the model against -25 ps in the settling run at tt), which a charge-against-phase curve taken at 0, 20 and 60 ps does not resolve near zero.
