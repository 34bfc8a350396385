# Tomvara

Tomvara is a 4 GHz clock generator for the transmit die of a die-to-die link on SKY130. It is an integer-N charge-pump PLL (N = 32, reference 121.875 to 128.125 MHz) around an LC oscillator with a 4-bit MIM bank. The loop has two paths. A proportional pump drives a resistor held at a rest point and a small varactor, and an integral pump charges a 28 pF MIM capacitor on a complementary varactor, so the frequency is held by the integral path alone while the bank code stays fixed. The complementary varactor is an inversion pair with its gates on vi beside an accumulation pair with its wells on vi and its gates coupled to the tank by MIMs, and their drifts over temperature cancel, so one bank code holds from -40 to 125 C. The oscillator's tail is the bias cell's bandgap across a resistor, so its current follows neither the supply nor the constant-gm core. A low-dropout regulator from the same bandgap supplies the oscillator's vosc (1.42 V). The coil's centre tap, the bank's switch drivers and mid-rail divider, and both loop filters' references sit on vosc, so the varactors' bias depends on vosc alone and the supply no longer tunes the tank. The first CML divider's 2 GHz output also feeds the forwarded-clock driver, which has a switched-load duty trim and a chopped duty detector. SystemVerilog control logic picks the bank code, releases the loop, watches lock and trims the duty.

```
 ref --> pfd --+--> cp (320 uA) --> vp: lf_prop (17.0 kOhm to 0.331 vosc, Cp) --+
  |            +--> cp (24 uA) ---> vi: lf_int (28 pF to vosc, preset 0.60 V) --+--> vco_tank + coil + vco_tail
  |            ^                     +--> vi_mon --> vi_hi, vi_lo               |     (bank b3..b0)
  |            |                                                                |
  |           fb <-- tspc_div8 <-- cml2cmos <-- cml_div2 (1 GHz) <-- cml_div2 <--+
  |            |                                                 (2 GHz)
  |            +--> tspc_half --> fb_half                            +--> cml2cmos --> clk_drv --> fclk (200 fF)
  +--> tspc_half --> ref_half                                                  duty_det <-- fclk --> duty_hi
 bias (constant gm for the CML stages, V/R for the pumps, bandgap vref for the tail) feeds every ib
 bias vref, ib_ldo --> ldo --> vosc 1.42 V: coil centre tap, bank_drv (b3..b0), lf_prop, lf_int, vi_mon trips
 rtl/tomvara_ctrl.sv (ref_half, fb_half, vi_hi, vi_lo, duty_hi) --> en, vco_en, preset, cp_en, bank, trim, chop
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, sized from gm/ID tables (`make gmid`), with the reason for each size beside the device. `cells/tomvara.spice` is the top level, with wire-load estimates on the long nets. The tank (`cells/vco_tank.spice`) is the one drawn block: `layout/vco_tank.py` draws it in KLayout shapes, and every bench that holds the oscillator simulates its extraction (capacitance only) with the spines' series resistance from the drawn geometry as the named resistors `rspinep` and `rspinen` (`doc/tank_layout.md`, `doc/tank_extraction.md`). The logic is in `rtl/`, and `tomvara/model.py` is the phase-domain model of the loop at the reference rate.

## Results

Every figure below comes from one run of `signoff run signoff/tomvara.toml` through `.ci/run` on a clean clone of commit b01d389 on two CPUs (`taskset -c 0,1`), with the drawn tank's extraction (capacitance only, spine resistors at the kit's high sheet values) in every bench that holds the oscillator, and every other block on its schematic with junction areas and estimated wire loads. The tank's own sign-off in the same run (`signoff/tank.toml`) gave DRC 0, an LVS match and `tank_gm_margin` 4.63 / 3.22 / 6.16 at tt / slow / fast on the extracted tank. The run column names the bench and what it simulates:
- `vco`, `gm`, `pump`: transistor benches (the oscillator on its bias cell, first divider and filters; the pumps with the PFD, filters and bias cell). These benches hold `vosc` by a source at the regulator's set point (failure note on the false operating point). `vco` judges the band at the corner's temperature and at -40 and 125 C, with the corner's process, supply and passives: every code at both of vi's window edges at the corner's temperature, and at -40 and 125 C only code 15's low edge (the band's bottom), code 0's high edge (its top) and codes 7 and 8, the bank's largest step, which had the least overlap at all three temperatures at tt; `overlap_min_mhz` is the least over every pair of neighbouring codes at the corner's temperature and over codes 7 and 8 at -40 and 125 C. Running all 16 codes at both ends would have more than doubled the bench's cost, and these edges add a fifth (`benches/vco.py`). The bench's other figures are at the corner's temperature, and it also runs the code nearest 4 GHz at 1.71 and 1.89 V with `vosc` on the regulator, on an ideal source and tied to vdd (`doc/ldo.md`, section Supply pushing).
- `ldo`: the regulator on transistors with the bias cell's bandgap and the oscillator on `vosc` as its load, at the corner and at -40 and 125 C with the corner's process, supply and passives (`doc/ldo.md`).
- `model`: the phase-domain model, fitted at -40, 27 and 125 C to transistor runs that the same bench makes at the corner. Each model figure is the worst over 33 references from 121.875 to 128.125 MHz and the three temperatures.
- `duty`: the forwarded-clock path on transistors, from a 4 GHz source through the first CML divider, converter, driver into 200 fF and duty detector, with the logic's duty search replayed decision by decision (`doc/duty.md`).
- `loop`: the settling run, with transistor bias, PFD, pumps, filters and vi monitor around a behavioural oscillator and divider fitted at the corner, because the whole transistor deck would take about 100 minutes a corner (`doc/loop_cost.md`). Its model comparison starts the model exactly as the settling run.
- `cycles`: the whole transistor deck with the regulator, ten reference cycles from lock.
- `logic`, `reset`: RTL simulation in Icarus, with no process corner.
- `flow`: the control logic placed and routed by the stock OpenROAD flow on sky130hd, timed at its slow and fast Liberty corners with a 5 % derate, power at typical from a logic-bench run's activity (`doc/flow.md`).

| Row | Specification's limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| tuning_low (`vco.fmin_ghz`) | at most 3.9 GHz | 3.809 | 3.771 | 3.819 | vco, extracted tank, worst of the corner and -40 and 125 C | met |
| tuning_high (`vco.fmax_ghz`) | at least 4.1 GHz | 4.229 | 4.268 | 4.172 | vco, extracted tank, worst of the corner and -40 and 125 C | met |
| band_overlap (`vco.overlap_min_mhz`) | at least 0 MHz | 59.4 | 61.2 | 58.0 | vco, extracted tank, worst of the corner and -40 and 125 C | met |
| gm_margin (`gm.ratio_min`) | at least 3 | 4.63 | 3.22 | 6.16 | gm, extracted tank | met |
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

Both configurations pass the release bars on b01d389: `signoff run signoff/tank.toml --release` and `signoff run signoff/tomvara.toml --release`, run on a clean checkout of that commit, each end in SIGNOFF PASS. The rows in `signoff/pending` are the project's own targets and records (CI time, the model bench's cost, the crossings, the reference's mismatch, the noise step's convergence and the logic set generator), none of them a row of the locked files.

The settling run also prints `hold_drift_ps`, the phase error's drift over the hold window, so that settling is shown by a figure: 1.98, 2.49 and 2.10 ps at tt, slow and fast. The model, pump and loop benches fit the oscillator on the extracted tank too. The routed logic has 3244 cells (fill, decap and taps left out) in 29611 um2 of cell area on a 62758 um2 block. `signoff/pending` lists every row that is unmet or not built, with its best figure and reason. The four planted faults: the tail-ratio slip (`tests/faults/tail_ratio.patch`) is caught by `gm_margin`, a lock detector that clears its difference every window (`tests/faults/lock_difference_cleared.patch`) by `logic_bench`, a short filter resistor (`tests/faults/lf_prop_short_resistor.patch`) by `bandwidth_low`, and a bank switch's fingers swapped between bits in the tank's drawing (`tests/faults/bank_switch_fingers_swapped.patch`) by the tank's LVS.

The tank holds one code over temperature. The inversion half of the integral varactor gains capacitance when hot at a fixed vi, and the accumulation half loses it, so with 11 fingers of each a side the drift of the code nearest 4 GHz falls from about 145 MHz to 22 to 47 MHz, and vi's 0.7 V window on `vosc` covers half a bank step plus that drift 1.23 to 1.90 times (row integral_cover, `doc/failures/vco_integral_range.md`, sixth attempt). The same split keeps code 0 above 4.1 GHz at fast and 125 C without a shorter cross pair (`doc/failures/vco_band_top_fast.md`). The tail's 33rd finger buys back the pair's margin at slow. `make hold` shows the same on transistors: on the code searched at either end, the whole deck at the other end needs vi 190 to 297 mV inside the monitor's trips and counts and corrects without error at every corner (`doc/hold.md`). The pumps' static offset spreads with mismatch, which the nominal hold rows do not see (`doc/pump.md`).

## Use

The main job closes the loop at typical and writes the lock transient with the model's trace beside it, `doc/lock_transient.png`:

    make lock

The tests draw and extract the tank, run the project's own pytest cases, then the whole sign-off of both configurations in `signoff/`, the tank's (`signoff/tank.toml`, kind analog: DRC, LVS, extraction and `tank_gm_margin`) and the IP's (`signoff/tomvara.toml`), with the block decks beside the IP's sign-off at the lowest priority (their log follows the sign-off's):

    make check

`make check` needs `signoff`, the project's sign-off tool, on the PATH, with ngspice, Icarus Verilog, Yosys, Magic, Netgen, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and a Python with the klayout module as `$PYTHON_EXE`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`. `.ci/run` installs the Python packages (`requirements.txt`) and Icarus if it is missing, prints the pending list, runs `make check` and prints each bench's wall and CPU time by run and in total (`tools/ci_cost.py`). On a clean clone of b01d389 on two CPUs (`taskset -c 0,1 bash .ci/run`, empty HOME) `make check` passed in 103 minutes, with 179.9 CPU-minutes of benches, and on 8 CPUs in 35 minutes on 6222bf7 (`doc/ci_cost.md`). The same benches on cbc248c took 197 minutes and 342.2 CPU-minutes on a host that ran each bench 1.9 to 2.4 times as long, past CI's 120-minute stop. The targets are 30 minutes on 8 CPUs and 100 on two. Both are missed on this code (the 8-CPU one not measured), and they stay open under the pending key `ci-time`.

Single benches while designing:

| Command | What it runs |
|---|---|
| `make CORNER=slow cml_div2` | one block deck of `benches/` at a corner, its operating point checked first (`tools/block.py`); `make varactor` prints the varactors' C-V and the bank's steps |
| `TOMVARA_CORNER=fast python3 benches/vco.py` | one sign-off bench alone; `TOMVARA_CORNER` also takes the crossings `slow_cold`, `fast_hot`, `slow_rc_low` and `fast_rc_high` and the twelve vertices, named as `tt_1v71_cold` or `ff_1v89_hot` (`tomvara/corners.py`) |
| `signoff sim signoff/tomvara.toml model --corner tt` | one sign-off bench through signoff |
| `python3 -m tomvara.oscillator` | the tank's drift table on one code at -40, 27 and 125 C |
| `TOMVARA_CORNER=slow_cold python3 benches/ldo.py` | the regulator's bench with the oscillator as its load at ss, 1.71 V and -40 C and at both temperature ends; `make CORNER=tt ldo` is its block deck with the enable transient |
| `make crossings` | every block deck and the row benches `vco`, `gm`, `duty`, `loop` and `cycles` once at each crossing and vertex, recorded in `doc/crossings.md`; `CORNERS` picks a subset, and `tools/crossings.py --benches` some benches. The record is one run of everything at all 16 points on b01d389 on four CPUs, stopped with 7 of its runs unfinished (named in the record): every finished run met but the pump's block deck, whose up/dn mismatch at 0.25 V is over the architecture's 5 % at every point, and `supply_pushing` at `slow_rc_low` (10.29 MHz/V against 10) |
| `make flow` | the stock OpenROAD flow on the control logic, outputs in `build/flow` (`doc/flow.md`) |
| `make ramp` | the ramp studies of the datasheet from a model bench run's parameters (`doc/ramp.png`) |
| `make hold` | the whole transistor deck (`benches/cycles.py`) at each temperature end on the code that the model's search and lock picked at the other, from the vi that code needs there, at tt, slow and fast, outside CI (`doc/hold.md`; about 20 minutes on two CPUs once the model parameters exist) |
| `make power` | the whole transistor deck at tt with each block on its own supply sense, for the datasheet's power by block |
| `make duty-review` | the duty bench on patched copies with a comparator offset and a skewed divider (`doc/duty_review.md`) |
| `make lsweep` | the pair's channel-length sweep (`doc/vco_length_sweep.md`) |
| `make vosc-study` | the varactors' C-V and the oscillator's tuning with the wells on vosc against vdd, at three corners and temperatures (`doc/vosc_bias.md`) |
| `python3 tools/loop_cost.py` | the whole transistor deck's cost on a 20 ns slice |

## Control registers

The logic's registers sit on a small synchronous bus in the `ref_half` domain. All are 16 bits, and read data is valid one cycle after the address. `doc/logic.md` describes the sequencer, the band search, the lock detector and the duty search.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x0000 | 0 restart (write 1), 1 bank override, 2 trim override, 3 clear sticky flags (write 1) |
| 0x1 | STATUS | r | 0x0000 | 3:0 state, 4 lock, 5 cal_fail, 6 lost, 7 lost on count, 8 lost on vi_hi, 9 lost on vi_lo (6 to 9 sticky), 10 ready |
| 0x2 | BANK | rw 3:0 | 0x0008 | 3:0 override, 7:4 searched, 11:8 driven |
| 0x3 | TRIM | rw 4:0 | 0x0010 | 4:0 override, 9:5 searched, 14:10 driven |
| 0x4 | LOCK_WINDOW | rw 9:0 | 0x0100 | window length in `ref_half` cycles |
| 0x5 | DETECTOR_WAIT | rw 9:0 | 0x0010 | cycles per duty step |
| 0x6 | COUNT_LOW | r | 0x0000 | 4096-cycle count at the lower neighbour code |
| 0x7 | COUNT_HIGH | r | 0x0000 | 4096-cycle count at the upper neighbour code |
| 0x8 | DUTY_CODES | r | 0x0000 | 4:0 code with chop low, 12:8 code with chop high |
| 0x9 | LOCK_COUNT | r | 0x0000 | count of the last window |
| 0xA | LOCK_DIFFERENCE | r | 0x0000 | running fb minus ref difference, signed |

## Documents

- `doc/datasheet.md`: the IP's datasheet, with pins, registers, operating conditions, every row of both locked files, power by block, start-up timing and the ramp studies (`doc/ramp.png`).
- `doc/design_review.rst`: the reviews of the plan and of the loop as built, each case with the test or run that covers it.
- `doc/failures/`: each design failure with its cause and fix.
- `doc/ldo.md`, `doc/bias.md`: the oscillator supply regulator with its loop, rejection and enable transient (`doc/ldo.png`), and the bias cell with its bandgap.
- `doc/model.md`, `doc/pump.md`, `doc/logic.md`, `doc/duty.md`, `doc/flow.md`: the phase-domain model and its fits, the pumps and their bench, the control logic, the forwarded-clock duty bench and the logic's flow.
- `doc/crossings.md`, `doc/hold.md`, `doc/vco_length_sweep.md`, `doc/vosc_bias.md`, `doc/loop_cost.md`: recorded sweeps and runs outside CI.
- `doc/ci_cost.md`: CI's time by bench and fault on two CPUs, and each cut with the check that kept its figures.
- `doc/tank_floorplan.md`, `doc/tank_layout.md`, `doc/tank_extraction.md`: the tank's floorplan, its drawing and spine resistance, and the extracted tank's shift per code and gains.
- `doc/noise_budget.md`: phase noise by source and the jitter estimate.
- `doc/tuning.png`, `doc/lock_transient.png`, `doc/phase_noise.png`, `doc/tank_layout.png`: tuning curves, the lock transient, phase noise by source and the drawn tank.
