# Phase-domain model

The model (`tomvara/model.py`) steps the loop once per reference period T = 1/fref with numba. Its state is the phase error e (fb minus ref in seconds, positive when fb lags), vp, vi, the bank code, the junction temperature and the slip count. Every parameter comes from transistor runs that the bench makes at its own corner at -40, 27 and 125 C (see Fits below), and every figure it prints comes from the model.

## Equations

One reference cycle runs these steps in order.

1. PFD pulses. Both outputs rise at their own edge and reset together t_rst after the later one, so w_up = t_rst + max(e, 0) and w_dn = t_rst + max(-e, 0). The cycle is cut into three segments: the lead part of length |e|, the overlap of length t_rst, and the rest of the period.
2. Pump currents. In the lead part the proportional pump gives I_p,up (e > 0) or -I_p,dn (e < 0). In the overlap it gives I_p,up - I_p,dn + q_p0/t_rst, so that a cycle's charge is Q = I_up w_up - I_dn w_dn + q0. The integral pump follows the same rule with its own currents and offset charge. With cp_en low both give nothing.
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
| `vi_centre_v`, `vi_span_v` | centre of the vi fit (vdd/2) and the fitted span |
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
