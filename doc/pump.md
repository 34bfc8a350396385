# Pumps

Both pumps are instances of `cp` behind one `pfd`. The proportional pump mirrors the 44 uA of `ib_cpp` eight times (352 uA) into `lf_prop`, and the integral pump mirrors the 3 uA of `ib_cpi` eight times (24 uA) into `lf_int`. In lock the integral pump must deliver zero net charge a cycle, so the loop settles at the phase offset where it does. That offset is the static phase error. The proportional pump then delivers whatever charge it has at that offset, which holds vp off its rest point and sets the reference spur.

Since the oscillator moved onto `vosc`, vp rests at 0.47 V and vi works from 0.25 to 0.95 V about 0.60 V. The switch drivers and the dummy follower were re-balanced for those levels, and the tables below that predate it describe the earlier cell (failure note on the pump's lower window). The re-balanced cell's charge near zero offset is about 1.4 times its DC current at every corner (`ip_up_a` 413 to 428 uA and `ip_dn_a` 460 to 468 uA at tt in the model bench's fits on d0c2a39), because its switches now turn on quickly, so lf_prop's R came down to 17.0 kOhm.

## Characterisation

`tomvara.pumps.characterise(setup, temperature=None, name="pumps")` gives the model its pump figures. The deck holds the bias cell, the PFD, both pumps and both filters on transistors, loaded as in the top level: the tank's varactors on vp and vi with their wells at the coil's centre tap, `vi_mon` on vi, a `tspc_half` on ref and on fb, and the wire estimates. ref and fb come from equal PWL sources with 150 ps edges behind the kit's poly resistor, so an offset at the pins is the offset at the PFD's clocks.

- An operating point and AC run with preset closed give the Thevenin R and rest point of vp and the capacitance on vp and on vi.
- One transient holds 0, +5, -5, +20, -20, +60, -60 and 0 ps of offset for a cycle each after two cycles at zero, and the charges are returned with their offsets (curve_offsets_s, curve_p_c, curve_i_c) for a model that follows the curve near zero. Each pump's charge per cycle, from quiet to quiet, is fitted with Q = Q0 + I_up max(e, 0) + I_dn min(e, 0). The slopes are the currents as delivered, PFD gain included.
- The up and dn pulses at mid-rail on the pump inputs at zero offset give the reset pulse. The offset charges are Q0 less (I_up - I_dn) times that pulse.
- A secant search on two-cycle runs (the probe's slope until two points differ by more than the tolerance's charge) finds the offset where the integral charge nets to zero, to within 0.25 ps of its slope, in at most six runs. A search that does not get there fails the call. Each search run is given the first run's operating point as node sets, which spares it the gmin stepping that the first run needs (about 0.5 s an operating point at tt).

| Figure (tt, 27 C, vi at vdd/2) | Before the fix | After the fix |
|---|---|---|
| ip_up_a, ip_dn_a | 340, 319 uA | 335, 347 uA |
| ii_up_a, ii_dn_a | 29.2, 32.0 uA | 36.5, 28.2 uA |
| reset_s | 172.6 ps | 168.4 ps |
| q_p_offset_c | -13.5 fC | -8.4 fC |
| q_i_offset_c | +0.63 fC | -1.91 fC |
| zero_charge_s (integral) | -4.6 ps | +14.0 ps |
| zero_charge_p_s (proportional) | +28.7 ps | +31.1 ps |
| r_ohm, v_rest_v | 20.0 kOhm, 0.900 V | 20.0 kOhm, 0.900 V |
| cp_f, cint_f | 0.508 pF, 20.4 pF | 0.508 pF, 40.8 pF |

The after column has `lf_int` at its present 40 pF and the doubled large varactor, the before column the 20 pF and the first varactor. The figures come from `characterise` at tt on the schematic. The delivered slopes sit 10 to 50 % above the pumps' DC currents. Part of that is the PFD, whose up and dn pulses differ by about 1.15 ps per picosecond of offset near zero. The model must use these slopes and not the mirrors' currents.

One call at tt took 53 CPU-s with the 5 ps step (70fb0d5) and 21 s with the 50 ps step, the charge tolerance and the seeded two-cycle search (eee7de3). The loop and model benches take their pump figures from it, and these moved as follows.

| Figure (tt) | 5 ps step | 50 ps step |
|---|---|---|
| ip_up_a, ip_dn_a | 366.5, 379.0 uA | 366.7, 378.5 uA |
| ii_up_a, ii_dn_a | 36.50, 28.18 uA | 36.52, 28.14 uA |
| reset_s | 168.39 ps | 168.27 ps |
| q_p_offset_c, q_i_offset_c | -9.36, -1.913 fC | -9.50, -1.923 fC |
| zero_charge_s, zero_charge_p_s | 14.05, 31.30 ps | 14.01, 31.34 ps |

## Up and dn currents

The block deck (`make cp`) forces the output to 0.25, 0.60 and 0.95 V (0.5 V, vdd/2 and vdd - 0.5 V before the tank moved onto `vosc`) and reads both currents. The figures in this paragraph are from the earlier levels. The worst mismatch is 5.86 % at slow_cold, 5.04 % at slow and 5.18 % at fast, over the architecture's 5 %, and up to 6.23 % at the vertices. A cell that held 5 % everywhere (NMOS units at L 2) cost too much static offset at slow_cold and was not kept (the failure note on the pump's up/dn mismatch). The spur and static phase error rows are shown below with the pump skewed by about 7 % instead.

## Bench pump

`benches/pump.py` measures the spur and the static phase error at the corner.

1. Two oscillator runs at codes 8 and 9 with vi and vp at their rest points give the local bank step and pick the code nearest 4 GHz. Runs on that code at rest (unless already run) and 50 mV up in vi and in vp give Ki and Kp.
2. A probe run steps from zero offset to -10 ps and starts the search for the integral pump's zero.
3. Ten reference cycles run at that offset, with vp started at its mean for the proportional pump's net charge. vp must repeat within 0.5 mV over the last four cycles, and the integral charge must stay within twice the search's tolerance.
4. The frequency deviation Kp (vp - mean) + Ki (vi - mean) over the last four whole cycles is integrated to a phase, and the spur is the larger of the two sidebands of exp(j phase) at plus and minus the reference.

The pump deck's transient runs with a 20 ps largest step, a charge tolerance of 1e-18 C and a relative tolerance of 1e-4. At ngspice's default relative tolerance (1e-3) each cycle's net charge carried 1e-17 to 2e-17 C of noise at slow, whatever the step, which stalled the zero search and the drift check in the CI runs on 3516c2a and bbc94cb; at 1e-4 it carries about 3e-19 C (failure note on the pump zero search, with the bench's figures at tt, slow and fast before and after). The tables below are of the 50 ps deck at the default tolerance. The tight tolerance puts the time steps on the pump pulses, and the quiet part of each cycle takes the large step. With the default tolerance and a 5 ps step the spur at fast was 0.5 dB off its converged value (the failure note on the spur's time step has the study). The spur run has eight cycles. Seven were enough with this cell, but on the trial cell with L 2 sinks they left vp drifting 0.69 mV over the last four at slow, because the proportional pump's charge follows vp. A run whose last five quiet points still spread over 0.5 mV is run once more, with vp starting where it stood at the same point of the first run's last cycle. Eight cycles against ten moved the spur by 0.09 dB at most and the offset by 0.12 ps at most at tt, slow and fast and at slow samples 1 to 3, and no sample of the slow corner needed the second run (largest spread 0.31 mV, sample 4). The spur runs alone take a charge tolerance of 1e-16 C (commit d9df5a3): the spur moved 0.03 dB at most at tt, slow and fast and 0.016 dB at most at slow samples 1 to 3 and fast samples 1 and 2, every other figure staying the same to its printed digit, and the spur run at tt fell from 44 to 25 CPU-s. The probe and the search keep 1e-18 C, because at 1e-16 C the settling undershoot moved 1.8 % at slow sample 1 (the probe's slope) and vp's offset 2.8 % at fast sample 1 (the zero moved 0.034 ps, and the proportional charge follows it).

### Cost

CPU seconds of one run on one core of the shared machine, summed over the bench's ngspice runs, with the oscillator runs (Kp and Ki) counted apart. Other jobs on the machine made the same run vary by up to half.

| Run | Oscillator runs | Probe, search and spur, 5 ps step | Same, 50 ps step |
|---|---|---|---|
| tt | 44 | 96 | 29 |
| slow | 49 | 101 | 29 |
| fast | 66 | 111 | 32 |
| tt, mismatch seed 1 | 44 | 103 | 33 |

The before column is the bench on 70fb0d5 and the after column the bench on ac777d9 (seven spur cycles), both with the cells of 70fb0d5. The bench on d05116f (ten spur cycles) took 33, 33 and 42 s at tt, slow and fast for the same part, and its figures are in the 7 % table below. A probe run costs 9 to 15 s, of which about 2 s is gmin stepping at its four operating points, a two-cycle search run 3 to 4 s, and the ten-cycle spur run 12 to 14 s.

### Check of the step change

The same runs, cells of 70fb0d5, outside signoff (`TOMVARA_CORNER`, and for the samples a mismatch header with `.option seed=1` or `seed=2` as signoff writes it). Kp and Ki were the same in every column.

| Run | spur_dbc, 5 ps | spur_dbc, 50 ps | spur_dbc, 50 ps, ten cycles | static_phase_error_ps, 5 ps | static_phase_error_ps, 50 ps |
|---|---|---|---|---|---|
| tt | -65.40 | -65.37 | -65.42 | 14.18 | 14.25 |
| slow | -61.35 | -61.30 | -61.33 | 13.83 | 13.77 |
| fast | -73.71 | -74.24 | -74.32 | 11.20 | 11.25 |
| tt, seed 1 | -68.62 | -68.48 | -68.37 | 17.70 | 17.49 |
| tt, seed 2 | -59.53 | -59.54 | -59.51 | 7.44 | 7.52 |

The 5 ps columns are the bench on 70fb0d5, the 50 ps columns the bench on ac777d9 (seven spur cycles) and on d05116f (ten). The static phase error does not depend on the spur run, so it is the same on both. Every offset stays within 0.25 ps. The spur stays within 0.2 dB except at fast, where the old figure was the one in error, and on seed 1 with ten cycles (0.25 dB). On seed 1 the zero moved by 0.21 ps and the spur follows it. The spur deck of that run at its new zero gives -68.40 dBc with the old 5 ps step, -68.52 dBc with a 2 ps step and -68.37 dBc as the bench runs it, so the step change itself accounts for under 0.2 dB there.

### Spur and offset with a 7 % mismatch

The eight sinks were made narrower (w=4.847) or wider (w=5.575) on a copy of the cell, which gives a mismatch at mid-rail of +7.5, +8.5 and +7.0 % (up stronger) or -7.2, -5.7 and -8.0 % (dn stronger) at tt, slow and fast in the block deck. The bench ran as on d05116f, outside signoff.

| Figure | tt | slow | fast |
|---|---|---|---|
| spur_dbc, cell as drawn | -65.42 | -61.33 | -74.32 |
| spur_dbc, up stronger | -66.16 | -62.59 | -70.64 |
| spur_dbc, dn stronger | -64.31 | -60.38 | -74.27 |
| static_phase_error_ps, cell as drawn | 14.25 | 13.77 | 11.25 |
| static_phase_error_ps, up stronger | 3.03 | 0.01 | 1.31 |
| static_phase_error_ps, dn stronger | 20.17 | 21.34 | 16.24 |

A stronger dn side moves the integral pump's zero later by 5 to 8 ps and costs up to 1.1 dB of spur. A stronger up side brings the zero to within about 3 ps of zero offset, and costs 3.7 dB of spur at fast, where the proportional pump's offset charge grows. Every figure keeps the specification's spur limit by more than 18 dB and stays inside the 25 ps hold limit. The skew adds to the spread from the kit's mismatch below, which these runs do not include.

With the kit's mismatch, the ten samples of the CI run on e513d6e (5 ps step) gave spurs from -77.4 to -57.1 dBc at tt, -70.3 to -54.2 dBc at slow and -77.6 to -61.2 dBc at fast, so the worst sample kept 12 dB to the specification's limit. The integral pump's zero moves much more with mismatch than over the corners. It ranged from -1.3 to +29.6 ps at tt, -10.7 to +44.3 ps at slow and +0.5 to +21.7 ps at fast over the ten samples (sigma 10, 16 and 8 ps), so a mismatched part can break the 25 ps hold limit that the nominal offset keeps.

## Static phase error over corners and crossings

At cold and low supply the switch pairs barely conducted, and the static offset reached -30.8 ps at ss, 1.71 V and -40 C. The switches now have their own well (PMOS) and low Vt (NMOS), and the offset stays within -1.4 to +16.0 ps over the three corners, the four crossings and tt at both supply ends and both temperature ends. At that crossing the settling run now holds 7.8 ps at worst over its last 32 cycles. The failure note on the static phase offset at cold and low supply has the cause, the fix and the table.

## Settling run and the linear loop

At tt the settling run undershot to about -30 ps, where the linear loop with the planned pump currents and the fitted Kp (51 MHz/V) and Ki (235 MHz/V) gives -56.9 ps. The cause is the proportional pump's offset. The loop settles at the integral pump's zero, and there the proportional pump still delivers -11.2 fC a cycle (before the fix). That charge holds vp 28 mV below its rest point and pulls the oscillator down by Kp R Q / T = 1.4 MHz, so of the settling run's 2 MHz preset error only about 0.6 MHz is left for the integral path to remove. The undershoot follows that smaller error.

`tomvara.pumps.settling` runs `tomvara.linear.step_response` with the offset charge as a frequency pull, from the settling run's start (300 ps, 2 MHz, 320 cycles). With the figures of `characterise` at tt before the fix and the plot's Kp and Ki:

| Linear loop | Undershoot |
|---|---|
| Planned pump currents, no offsets | -56.9 ps |
| Delivered slopes, no offsets | -57.5 ps |
| Delivered slopes, integral offset only | -62.4 ps |
| Delivered slopes, both offsets | -36.4 ps |
| Settling run (transistor pumps, fitted oscillator) | about -30 ps |

The slopes of the fit over ±60 ps move the undershoot by under 1 ps, and the integral offset alone makes it deeper. Only the proportional pump's offset charge brings the linear loop near the settling run, so the model must carry each pump's offset charge (q_p_offset_c) and not only the integral pump's zero. The bench prints the same comparison at each corner from its own runs (`settling_undershoot_ps` with the offsets and `settling_undershoot_no_offset_ps` without), with the slopes its probe run measures within 10 ps of zero.

The fix of the static offset moved the integral pump's zero, and the comparison still holds after it. With the present cells (40 pF Cint, the doubled large varactor) the settling run (`TOMVARA_CORNER=tt python3 benches/loop.py`, code 5, Kp 49.0 and Ki 469 MHz/V from its fit) undershoots to -25.4 ps at 0.38 us and holds +5.4 ps. The linear loop with the figures of `characterise` at tt gives -58.5 ps without the offsets, -43.3 ps with the integral pump's zero alone and -30.7 ps with both. The pull is now -0.69 MHz, because the proportional pump delivers -5.6 fC at the integral pump's new zero.

The gain near zero is a second, smaller cause. Within 10 ps of zero the charge rises 1.3 to 1.4 times faster than over ±60 ps (the proportional pump's slope is 466 uA near zero at tt after the fix, and `make pfd` gives 129 % at 10 ps). With those slopes the bench gives -42.4 ps without the offsets and -19.6 ps with them. The settling run's -25.4 ps lies between the two loops that carry the offsets, and far from both that do not. A model that follows the settling run needs both offset charges and the measured charge curve near zero, not one slope a side.

The proportional pump's offset was not mended. Both pumps get about the same constant charge from their switches each cycle, and a constant charge moves a pump's zero by the charge over its current, so it costs the 24 uA pump thirteen times the offset it costs the 320 uA pump. Wherever the integral pump's zero is put, the two zeros stay 15 to 40 ps apart until that charge is removed at the switches. At -65.5 dBc the spur is 23 dB inside the specification's limit at tt.
