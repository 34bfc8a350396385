# Tomvara datasheet

Tomvara is a 4 GHz clock generator for the transmit die of a die-to-die link on SKY130. It is an integer-N charge-pump PLL (N = 32) around an LC oscillator with a 4-bit MIM bank, and it makes 3.9 to 4.1 GHz from a 121.875 to 128.125 MHz reference. The first CML divider's 2 GHz output is buffered as the link's forwarded clock (`fclk`). The loop has a proportional path (a pump into a resistor held at a rest point, tuning a small varactor) and an integral path (a pump into a 28 pF MIM capacitor, tuning a complementary varactor whose inversion and accumulation halves cancel each other's drift over temperature), so that the frequency is held by the integral path while the bank code stays fixed under traffic. A low-dropout regulator supplies the oscillator's 1.42 V `vosc`, on which the coil's centre tap, the bank's switch drivers and both filters' references sit, so the supply does not tune the oscillator.

The IP comes in two parts, which the integrator connects pin for pin:

- the analog macro `tomvara`, hand-written SPICE with the tank (cross pair, varactors and bank) drawn and extracted, and the 2 nH coil kept as a pi model outside the drawn cell,
- the control logic `tomvara_ctrl` in SystemVerilog, clocked by the halved reference, which brings the loop up, picks the bank code, watches lock and trims the forwarded clock's duty.

A phase-domain model of the loop, fitted to transistor runs at each corner, gives the loop dynamics, the temperature ramps and the cold start.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Oscillator supply `vosc` (internal, from `xldo`) | 1.417 | 1.42 | 1.435 | V |
| Reference `ref` | 121.875 | 125.000 | 128.125 | MHz |
| Oscillator frequency (32 x `ref`) | 3.9 | 4.0 | 4.1 | GHz |
| Forwarded clock `fclk` (16 x `ref`) | 1.95 | 2.0 | 2.05 | GHz |
| Load on `fclk` | | 200 | | fF |
| Logic clock `ref_half` | 60.94 | 62.5 | 64.06 | MHz |
| Temperature slew in lock | | | 10 | C/ms |

`vosc`'s range is the regulator bench's over tt, slow and fast and -40 and 125 C in the sign-off run on b01d389. `ref` is a full-swing CMOS clock. The benches drive it through a source resistance (50 Ohm in the loop and cycles benches) with 150 ps edges. The three corners at which figures are given are tt (tt devices, 1.8 V, 27 C), slow (ss, 1.71 V, 125 C, high resistor and capacitor values) and fast (ff, 1.89 V, -40 C, low resistor and capacitor values). The 10 C/ms slew is the specification's condition for holding lock, which the IP meets at every corner in the model (ramp studies below).

## Pins

### Analog macro `tomvara`

| Pin | Direction | Driven by or drives | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | | 1.8 V supply and ground of every block, the coil's centre tap included |
| `ref` | in | reference source | reference clock |
| `en` | in | logic `en` | bias enable |
| `vco_en` | in | logic `vco_en` | oscillator tail enable |
| `cp_en` | in | logic `cp_en` | enables both pumps |
| `preset` | in | logic `preset` | holds vi at its preset level (0.4225 of `vosc`, 0.60 V) |
| `b0` to `b3` | in | logic `bank[3:0]` | bank code, frequency falls as the code rises |
| `t0` to `t4` | in | logic `trim[4:0]` | forwarded-clock duty trim, a higher code gives a higher duty |
| `chop` | in | logic `chop` | swaps the duty detector's inputs |
| `fclk` | out | link | 2 GHz forwarded clock |
| `ref_half` | out | logic `ref_half` | reference halved, the logic's clock |
| `fb_half` | out | logic `fb_half` | feedback halved, counted by the logic |
| `vi_hi`, `vi_lo` | out | logic `vi_hi`, `vi_lo` | vi above or below the monitor's window |
| `duty_hi` | out | logic `duty_hi` | `fclk` duty above 50 % (after `chop`) |

### Oscillator supply regulator `ldo`

The regulator is a cell of the macro (`xldo`). Its output feeds only blocks inside the macro.

| Port | Direction | Driven by or drives | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | | 1.71 to 1.89 V supply of the pass device, and ground |
| `en` | in | logic `en` | high enables, low holds `vosc` at vss with the pass device off |
| `ib` | in | bias `ib_ldo` | 20 uA for the error amplifier |
| `vref` | in | bias `vref` | the bandgap, 1.173 V at tt, 1.161 to 1.193 V over the range |
| `vosc` | out | coil's centre tap, tank's bias references, bank drivers, loop filters, vi monitor's trips | 1.42 V, 4 mA or more with at least 200 mV across the pass device |

### Control logic `tomvara_ctrl`

| Port | Direction | Function |
|---|---|---|
| `ref_half` | in | clock |
| `rst_n` | in | asynchronous reset, active low, released in step with `ref_half` inside |
| `fb_half` | in | counted in its own clock domain and passed over in Gray code |
| `vi_hi`, `vi_lo`, `duty_hi` | in | synchronised inside by two flops |
| `reg_addr[3:0]`, `reg_write`, `reg_wdata[15:0]` | in | register bus, sampled on the rising `ref_half` edge |
| `reg_rdata[15:0]` | out | read data, registered, valid one cycle after the address |
| `en`, `vco_en`, `preset`, `cp_en`, `chop`, `bank[3:0]`, `trim[4:0]` | out | to the macro's pins of the same names |

The user's own connections are therefore `vdd`, `vss`, `ref`, `fclk`, `rst_n` and the register bus. The bus runs in the `ref_half` domain, so a host in another clock domain must synchronise to it.

## Registers

All registers are 16 bits. A write takes effect at the next `ref_half` edge.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x0000 | 0 restart (write 1, reads 0), 1 bank override, 2 trim override, 3 clear sticky flags (write 1, reads 0) |
| 0x1 | STATUS | r | 0x0000 | 3:0 state, 4 lock, 5 cal_fail, 6 lost, 7 lost on count, 8 lost on vi_hi, 9 lost on vi_lo (6 to 9 sticky), 10 ready |
| 0x2 | BANK | rw 3:0 | 0x0008 | 3:0 override code, 7:4 searched code, 11:8 driven code |
| 0x3 | TRIM | rw 4:0 | 0x0010 | 4:0 override trim, 9:5 searched trim, 14:10 driven trim |
| 0x4 | LOCK_WINDOW | rw 9:0 | 0x0100 | lock window in `ref_half` cycles, at least 2 |
| 0x5 | DETECTOR_WAIT | rw 9:0 | 0x0010 | cycles per duty step, at least five detector time constants (25 ns each) |
| 0x6 | COUNT_LOW | r | 0x0000 | 4096-cycle count at the lower neighbour code |
| 0x7 | COUNT_HIGH | r | 0x0000 | 4096-cycle count at the upper neighbour code |
| 0x8 | DUTY_CODES | r | 0x0000 | 4:0 trim found with `chop` low, 12:8 trim found with `chop` high |
| 0x9 | LOCK_COUNT | r | 0x0000 | `fb_half` count of the last window |
| 0xA | LOCK_DIFFERENCE | r | 0x0000 | running `fb_half` minus `ref_half` difference, signed |

Restart returns the sequencer to RESET, stops a search that is running, and clears the sticky flags and `cal_fail`. The overrides drive the bank or trim outputs at once and leave the searched values in place.

## Start-up and calibration

After `rst_n` is released the sequencer steps through the states below without help from the host. Times are at a 125 MHz reference (16 ns a `ref_half` cycle).

| State | Code | Outputs | Duration |
|---|---|---|---|
| RESET | 0 | everything off, `preset` high | 1 cycle |
| BIAS | 1 | `en` | 2048 cycles, 32.8 us |
| OSCILLATOR | 2 | `en`, `vco_en` | 128 cycles, 2.0 us |
| SEARCH | 3 | `preset` high, `cp_en` low, bank code searched | 10336 cycles, 165.4 us |
| RELEASE | 4 | `preset` low, `cp_en` low | 4 cycles |
| LOCK_WAIT | 5 | `cp_en`, lock detector running | 4 lock windows, about 1024 cycles (16.4 us) at the reset window |
| DUTY | 6 | duty search | 10 trials of `DETECTOR_WAIT`, 160 cycles (2.6 us) at reset |
| READY | 7 | loop running, detector watching | until restart or reset |
| FAIL | 8 | `preset` high, `cp_en` low, code parked at 8, `cal_fail` | until restart or reset |

The band search holds vi at its preset with the pumps off. It counts `fb_half` edges over 512 cycles for each of four binary steps (bits 3 to 0), then compares the code found and its upper neighbour over 4096 cycles each (0.98 MHz a count) and keeps the one nearer 32 x `ref`. Each reading waits 16 cycles after the code change. A reference beyond the bank's ends by more than half an end step, or neighbour counts less than 8 apart (a dead oscillator), ends the search in FAIL with the pumps off.

Lock is declared after 4 windows in a row within one count of the window, with neither vi flag seen. From then on the detector keeps a running difference of `fb_half` against `ref_half` and drops lock when that difference spreads by 2 counts (four feedback slips) or when `vi_hi` or `vi_lo` is seen. The cause is kept in STATUS bits 7 to 9. The sequencer never searches again by itself, so the bank code never moves under traffic. A host that sees a sticky loss of lock must write restart to search again. The restart turns the oscillator off, so `fclk` stops for about 220 us.

From reset release to the lock flag the model gives 222.2 us (`cold_start`), the same at every corner because every wait is a fixed count. The worst case is the lowest reference (121.875 MHz), where each cycle is longest. The logic bench reaches READY in about 13700 `ref_half` cycles (219 us at 125 MHz).

## Performance

Every figure in this table comes from one run of the project's whole sign-off through its CI script on a clean clone of commit b01d389, on two CPUs. The oscillator benches simulate the drawn tank's extraction (capacitance only, with the spines' series resistance as named resistors at the kit's high sheet values), and every other block is on its schematic with junction areas and estimated wire loads. The run column names the bench and what it simulates:

- `vco`, `gm`: the oscillator on its bias cell, first divider and filters, on transistors, with the extracted tank and `vosc` held at the regulator's set point (`vco`'s pushing row through the regulator);
- `tank`: the tank's own sign-off on its extraction, with DRC 0 and an LVS match in the same run;
- `ldo`: the oscillator supply regulator with the bias cell's bandgap and the oscillator on transistors as its load, at the corner and at -40 and 125 C;
- `pump`: PFD, both pumps, filters and bias cell on their schematics, with the oscillator's gain taken from the extracted tank;
- `model`: the phase-domain model, fitted at -40, 27 and 125 C to transistor runs that the bench makes at the corner, worst over 33 references and the three temperatures;
- `duty`: the forwarded-clock path on transistors from a 4 GHz source, with the logic's duty search replayed;
- `loop`: the settling run, with transistor bias, PFD, pumps, filters and vi monitor around a behavioural oscillator and divider fitted at the corner;
- `cycles`: the whole transistor deck with the extracted tank and the regulator, ten reference cycles from lock;
- `logic`, `reset`: RTL simulation in Icarus, with no process corner;
- `flow`: the control logic routed by the stock OpenROAD flow on sky130hd, timed at its slow and fast Liberty corners with a 5 % derate.

| Row (figure) | Specification's limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| tuning_low (`vco.fmin_ghz`) | at most 3.9 GHz | 3.809 | 3.771 | 3.819 | vco, extracted tank, worst of the corner and -40 and 125 C | met |
| tuning_high (`vco.fmax_ghz`) | at least 4.1 GHz | 4.229 | 4.268 | 4.172 | vco, extracted tank, worst of the corner and -40 and 125 C | met |
| band_overlap (`vco.overlap_min_mhz`) | at least 0 MHz | 59.4 | 61.2 | 58.0 | vco, extracted tank, worst of the corner and -40 and 125 C | met |
| gm_margin (`gm.ratio_min`) | at least 3 | 4.63 | 3.22 | 6.16 | gm, extracted tank | met |
| tank_gm_margin (`tank.gm_ratio_min`) | at least 3 | 4.63 | 3.22 | 6.16 | tank, extracted tank | met |
| oxide_stress (`vco.stress_v`, stretch) | at most 1.95 V | 1.588 | 1.525 | 1.665 | vco, extracted tank | met |
| regulator_psrr (`ldo.psrr_min_db`, worst of the corner and -40 and 125 C) | at least 20 dB | 32.6 | 31.4 | 33.3 | ldo, regulator with the oscillator as its load | met |
| regulator_psrr_target (`ldo.psrr_min_db`, stretch) | at least 30 dB | 32.6 | 31.4 | 33.3 | ldo | met |
| regulator_phase_margin (`ldo.phase_margin_deg`, oscillator off and on) | at least 45 deg | 51.0 | 52.3 | 50.2 | ldo | met |
| supply_pushing (`vco.pushing_mhz_per_v`) | at most 10 MHz/V | 5.31 | 4.73 | 0.57 | vco, through the regulator | met |
| bandwidth_low, bandwidth_high (`model.bw_mhz`, lowest and highest) | 1.4 to 2.6 MHz | 1.65 to 2.12 | 1.69 to 2.16 | 1.65 to 2.09 | model | met |
| peaking (`model.peaking_db`) | at most 1.5 dB | 0.76 | 0.63 | 0.97 | model | met |
| jitter, jitter_typical (`model.jitter_ps`) | at most 1.5 ps, 1.2 ps at tt | 0.626 | 0.536 | 0.788 | model, noise budget (estimate) | met |
| search_centre (`model.search_vint_offset_v`) | at most 0.2 V | 0.065 | 0.070 | 0.066 | model | met |
| search_out_of_range (`model.out_of_range_misses`) | 0 | 0 | 0 | 0 | model | met |
| integral_cover (`model.int_cover_ratio`) | at least 1 | 1.52 | 1.23 | 1.90 | model | met |
| ramp_unlocks (`model.ramp_unlocks`) | 0 | 0 | 0 | 0 | model | met |
| ramp_slips (`model.ramp_slips`) | 0 | 0 | 0 | 0 | model | met |
| ramp_code_changes (`model.ramp_code_changes`) | 0 | 0 | 0 | 0 | model | met |
| ramp_headroom (`model.ramp_headroom_v`, stretch) | reported | -0.003 | -0.053 | 0.043 | model | reported |
| cold_start (`model.cold_start_lock_us`, stretch) | reported | 222.2 | 222.2 | 222.2 | model | reported |
| reference_spur (`pump.spur_dbc`) | at most -42 dBc | -65.3 | -61.8 | -58.1 | pump | met |
| reference_spur_mismatch (`pump.spur_dbc`, worst of 10 samples) | at most -42 dBc | -56.6 | -56.0 | -53.5 | pump | met |
| static_phase_error (`pump.static_phase_error_ps`, stretch) | at most 10 ps | 1.9 | 5.3 | 6.8 | pump | met (stretch) |
| duty_trimmed (`duty.trimmed_pct`) | 48 to 52 % | 49.84 | 50.14 | 50.32 | duty | met |
| duty_trimmed_mismatch (`duty.trimmed_pct`, 8 samples) | 48 to 52 % | 49.63 to 50.41 | 49.39 to 50.30 | 49.69 to 50.43 | duty | met |
| duty_untrimmed (`duty.untrimmed_pct`, stretch) | reported | 51.27 | 54.64 | 48.45 | duty | reported |
| cycles_count (`cycles.count_error`) | at most 0 | 0 | 0 | 0 | cycles, extracted tank | met |
| cycles_correction (`cycles.sign_errors`) | at most 0 | 0 | 0 | 0 | cycles, extracted tank | met |
| fit_agreement (`cycles.warm_error_mhz`, the project's own row) | -5 to 5 MHz | -1.18 | -1.85 | -0.12 | cycles, extracted tank | met |
| lock_typical (`loop.hold_error_ps`) | at most 25 ps | 7.41 |  |  | loop, settling run | met |
| lock_corners (`loop.hold_error_ps`) | at most 25 ps | 7.41 | 7.01 | 1.81 | loop, settling run | met |
| model_agreement (`loop.model_error_pct`) | at most 20 % | 11.3 | 6.5 | 11.0 | loop, settling run and model | met |
| power (`cycles.power_mw`) | at most 40 mW | 22.47 |  |  | cycles, extracted tank | met |
| logic_power (`flow.power_mw`, stretch) | reported | 2.22 |  |  | flow, routed logic | reported |
| power_total_mw (goal, power plus logic_power) | at most 40 mW | 24.69 |  |  | cycles and flow | met |
| logic_bench (`logic.failures`) | at most 0 | 0 | | | logic | met |
| logic_cases (`logic.cases`) | at least 8 | 36 | | | logic | met |
| reset_unknowns (`reset.unknown_outputs`) | at most 0 | 0 | | | reset | met |
| route_violations (`flow.route_violations`) | at most 0 | 0 | | | flow, routed logic | met |
| setup_slack (`flow.setup_slack_ns`, worst of slow and fast) | at least 0 ns | 0.212 |  |  | flow, routed logic | met |
| hold_slack (`flow.hold_slack_ns`, worst of slow and fast) | at least 0 ns | 0.091 |  |  | flow, routed logic | met |

The settling run also gives the phase error's drift over its hold window, 1.98, 2.49 and 2.10 ps at tt, slow and fast, which shows that it has settled. The spur rows take the pumps' mismatch from the kit's mismatch models. The integral pump's zero moves more with mismatch than over the corners, so the static phase error of a given part can exceed the nominal figures above (Pumps, section Bench pump).

## Power

The macro draws 22.47 mW at tt in lock with `fclk` into 200 fF in the sign-off run on b01d389 (two CPUs), and the routed logic 2.22 mW, 24.69 mW in all against the specification's 40 mW. The oscillator, its bank drivers and the filters' dividers now draw through the regulator, whose quiescent current (about 0.6 mA at tt) accounts for most of the rise. The split by block below comes from `make power` with the tank still on vdd (`TOMVARA_CORNER=tt python3 tools/block_power.py`), run alone on commit 88577b7, whose cells are those of c04adc6. It repeats the cycles bench (the whole transistor deck with the extracted tank, ten reference cycles from lock) with each instance of the top level fed through its own zero-volt source, and averages each source's current over the same ten counted cycles. The blocks add up to the supply's 21.158 mW, which equals `cycles.power_mw` of the cycles bench run alone on the same commit (21.16 mW).

| Block | Instances | Current (mA) | Power (mW) |
|---|---|---|---|
| Oscillator | `xcoil` (centre tap, the tail current), `xtank`, `xtail` | 3.447 | 6.204 |
| First CML divider, 4 to 2 GHz | `xdiv1` | 1.705 | 3.070 |
| Second CML divider, 2 to 1 GHz | `xdiv2` | 1.244 | 2.239 |
| CML-to-CMOS and TSPC divide-by-8 of the feedback | `xc2c1`, `xdiv8` | 0.732 | 1.319 |
| CML-to-CMOS of the forwarded clock | `xc2c2` | 0.949 | 1.707 |
| Clock driver into 200 fF | `xdrv` | 2.299 | 4.138 |
| Duty detector | `xdet` | 0.022 | 0.039 |
| PFD | `xpfd` | 0.064 | 0.116 |
| Proportional pump | 151 | 221 | 95 |
| Integral pump | 227 | 298 | 175 |
| Loop filters and vi monitor | `xlfp`, `xlfi`, `xmon` | 0.112 | 0.202 |
| Reference and feedback halvers | `xhref`, `xhfb` | 0.008 | 0.013 |
| Bias cell with its bandgap | `xbias` | 0.586 | 1.054 |
| Total | | 11.754 | 21.158 |

`make power` now groups the regulator with the oscillator, because everything on `vosc` draws through it.

The bias cell's row includes the reference currents that it sends into the other blocks' mirrors. The logic is not in the table. The stock flow gives 2.22 mW for it at typical and 62.5 MHz, with the activity of a logic-bench run (the logic flow notes), against about 1.0 mW in the architecture's budget (Tomvara architecture, section Budgets). Half of it is the clock tree.

## Noise and jitter

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The oscillator's noise comes from its impulse sensitivity function (32 charge kicks in one transient) and `.noise` of every device at 12 points of a settled cycle, the pumps' and filters' from `.noise` with the pumps asserted, and the tail's low-frequency noise from its measured frequency pushing. The reference is assumed to have a flat floor of -150 dBc/Hz. Each source is shaped by the sampled loop at the model's lock at 125 MHz and the corner's own temperature, after the band search. The method and its limits are in the noise budget note (Noise budget, sections Oscillator, Loop and reference, and Limits).

Integrated rms jitter from 10 kHz to 100 MHz by source, in fs, from the model bench at each corner on the extracted tank in the sign-off run on b01d389 on two CPUs, with the complementary varactor and the 33-finger tail (noise budget note, section Results). The noise step's convergence check was last run on the tank on vdd, where it held at tt and fast; at slow the pair's row moved 9 % with the kicked run's step halved (noise budget note, third record).

| Source | tt, 27 C | slow, 125 C | fast, -40 C |
|---|---|---|---|
| Cross pair | 216 | 192 | 281 |
| Tail device, flicker | 257 | 140 | 365 |
| Tail device, thermal | 126 | 100 | 142 |
| Tail's gate filter resistor | 329 | 177 | 479 |
| Tail's reference diode | 88 | 41 | 138 |
| Tail's enable and bypass switches | 4 | 3 | 5 |
| Bias cell through the tail (bandgap set point) | 229 | 150 | 288 |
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
| Phase noise at 1 MHz, closed loop (dBc/Hz) | -106.3 | -107.5 | -103.9 |
| Oscillator alone at 1 MHz (dBc/Hz) | -102.5 | -105.6 | -100.2 |
| Oscillator figure of merit (dB) | -166.6 | -170.6 | -163.4 |
| Jitter transfer bandwidth at the noise point (MHz) | 1.95 | 2.01 | 1.76 |

The tail and its bias are still the largest group at tt and fast, led by the gate filter's resistor. The fast corner keeps 0.71 ps to the specification's 1.5 ps, and 0.41 ps to the 1.2 ps that the tail's 33rd finger was allowed to cost. The regulator's own noise (16 to 23 nV/sqrt(Hz) at 1 MHz) reaches the phase through 73 to 88 MHz/V of df/dvosc, because vi and vp are referred to `vosc` and its noise moves gate and well of the inversion varactors together. The accumulation pair's gates sit at 5/7 of `vosc` and its wells on vi, so 2/7 of `vosc`'s noise reaches them. With the inversion varactor alone the figure was 29 to 49 MHz/V.

## Temperature ramps

The specification asks that, after the band search at either temperature end, lock is held on that code through a 10 C/ms ramp to the other end. The model runs each ramp as 2.06 million reference cycles, with the lock detector stepped on the model's own `fb_half` counts and monitor flags. Tomvara holds every ramp at every corner (row ramp_unlocks). The complementary integral varactor cuts the tank's drift on one code to 22 to 47 MHz from -40 to 125 C, and vi's window on `vosc` (0.25 to 0.95 V) covers half a bank step plus that drift 1.23 to 1.90 times (row integral_cover). The slow corner has the least cover, so the plot is taken there.

![Ramp studies at slow](ramp.png)

The plot comes from `make ramp`, which runs `tools/ramp_study.py` on the parameter file that `TOMVARA_CORNER=slow python3 benches/model.py` leaves in its run folder (`build/run/model/slow/model_parameters.json`), here from the bench run on baad429, whose cells and tank are those of the sign-off run. The tool repeats the bench's search, lock and ramps at all 33 references and counts no unlock, takes the reference whose two ramps come nearest a trip (122.461 MHz), and runs both of its ramps again cycle by cycle. The left column is the ramp from -40 C after a search there, the right column the ramp from 125 C, each plotted against the junction temperature with time running left to right. The red and orange lines are the vi monitor's fitted trip levels and the dotted lines the model bench's 0.4 V pump compliance.

- Heating from -40 C (code 11): vi rises from 0.569 V to 0.738 V and stays 215 mV under the `vi_hi` trip (0.954 V). No cycle slips and the lock flag holds.
- Cooling from 125 C (code 9): vi falls from 0.557 V to 0.347 V and stays 100 mV above the `vi_lo` trip (0.248 V).

The cooling ramp ends 53 mV under the model bench's 0.4 V compliance line, which is why `ramp_headroom` is negative at slow. That line is still the figure from the tank on vdd, 0.4 V from either rail. The pump's own behaviour at the bottom of vi's window is its up and down mismatch at 0.25 V, listed below.

## Plots

![Tuning per bank code](tuning.png)

Tuning per bank code at tt, vp at its rest point, from the `vco` bench at tt in the sign-off run on b01d389 on the extracted tank (`tools/plot_tuning.py` on its `tuning.csv`). The markers are codes 0, 7, 8 and 15 at -40 and 125 C. The dashed lines are the 3.9 and 4.1 GHz ends of the range.

![Lock transient](lock_transient.png)

Lock transient at tt: the settling run of the `loop` bench at tt in the sign-off run on b01d389 (transistor pumps, filters and bias around a behavioural oscillator and divider fitted at tt, extracted tank) from a 300 ps lag, with the model started the same way beside it, drawn by `tools/plot_lock.py` from that run's folder as `make lock` draws it.

![Phase noise by source](phase_noise.png)

Phase noise by source at tt, an estimate from the model bench at tt in the sign-off run on b01d389 on the extracted tank, made by `tools/plot_phase_noise.py` from that run's `noise_spectra.csv`.

![Drawn tank](tank_layout.png)

The drawn tank, 134.6 by 88.7 um inside its substrate ring. The 70.0 by 56.4 um core holds the cross pair at the bottom, each side's small and inversion varactors in their own n-wells with the accumulation rows outside them in n-wells on vi, the 15 unit MIMs of the bank with its four switches on the centre line, and the bank's bias divider along the top edge, where the coil attaches to both spines. Each outer column holds one side's two 30 um coupling MIMs over its bias chain, and the band under the core holds the abias divider and its decoupling MIM (tank layout note).

## What this datasheet does not cover

- The regulator's line of `vref` is set by the bandgap's devices; 16 samples of the kit's mismatch models give a sigma of 3.2 % (37.7 mV), which moves `vosc` about 45 mV a sigma, and no trim is built (bias cell note).
- Random jitter and phase noise are estimates from simulated sensitivities and device noise, as described above. The jitter of a noiseless transient is never given as random jitter here.
- The logic's power is from OpenSTA at typical with the activity of one logic-bench case, and its parasitics from the flow's own extraction.
- The pump cell's up and down currents, forced at 0.25 V, mismatch by 8.8 to 34.0 % over the 16 crossings and vertices (crossings record on b01d389), against the architecture's 5 % budget. The proportional pump rests near 0.47 V and the integral pump's lower trip is 0.248 V, and the spur rows with mismatch meet their limit at the corners.
- At the crossing `slow_rc_low` (ss, 1.71 V, 125 C, low passives), outside the sign-off corners, the supply pushing is 10.29 MHz/V against the specification's 10 (crossings record on b01d389).
- The model bench takes 476 to 517 CPU-s a corner in CI on two CPUs (b01d389), against the architecture's 5 CPU-minutes.
