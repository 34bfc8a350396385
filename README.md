# Tomvara

Tomvara is a 4 GHz clock generator for the transmit die of a die-to-die link on SKY130. It is an integer-N charge-pump PLL (N = 32, reference 121.875 to 128.125 MHz) around an LC oscillator with a 4-bit MIM bank. The loop has two paths. A proportional pump drives a resistor held at mid-rail and a small varactor, and an integral pump charges a 20 pF MIM capacitor on a large varactor, so the frequency is held by the integral path alone while the bank code stays fixed. The first CML divider's 2 GHz output also feeds the forwarded-clock driver, which has a switched-load duty trim and a chopped duty detector.

```
 ref --> pfd --+--> cp (320 uA) --> vp: lf_prop (20 kOhm to mid-rail, Cp) ------+
  |            +--> cp (24 uA) ---> vi: lf_int (20 pF, preset to mid-rail) -----+--> vco_tank + coil + vco_tail
  |            ^                     +--> vi_mon --> vi_hi, vi_lo               |     (bank b3..b0)
  |            |                                                                |
  |           fb <-- tspc_div8 <-- cml2cmos <-- cml_div2 (1 GHz) <-- cml_div2 <--+
  |            |                                                 (2 GHz)
  |            +--> tspc_half --> fb_half                            +--> cml2cmos --> clk_drv --> fclk (200 fF)
  +--> tspc_half --> ref_half                                                  duty_det <-- fclk --> duty_hi
 bias (constant gm, V/R for the pumps) feeds every ib
```

Every block is a hand-written SPICE subcircuit in `cells/`, sized from gm/ID tables (`make gmid`), with the reason for each size beside the device. `cells/tomvara.spice` is the top level, with wire-load estimates on the long nets.

## Results

Every figure below comes from one run of `signoff run signoff/tomvara.toml` (through `make check`) on the schematic, with junction areas and estimated wire loads. No block is drawn yet. The settling run of bench `loop` has transistor bias, PFD, pumps, filters and vi monitor around a behavioural oscillator and divider fitted at the same corner, because the whole transistor deck would take about 100 minutes a corner (`doc/loop_cost.md`). Bench `cycles` is the whole transistor deck.

| Row | Specification's limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| tuning_low (`vco.fmin_ghz`) | at most 3.9 GHz | 3.674 | 3.494 | 3.829 | vco, transistors | met |
| tuning_high (`vco.fmax_ghz`) | at least 4.1 GHz | 4.452 | 4.336 | 4.535 | vco, transistors | met |
| band_overlap (`vco.overlap_min_mhz`) | at least 0 MHz | 43.2 | 28.2 | 48.6 | vco, transistors | met |
| gm_margin (`gm.ratio_min`) | at least 3 | 4.51 | 3.48 | 5.43 | gm, transistors | met |
| oxide_stress (`vco.stress_v`, stretch) | at most 1.95 V | 1.82 | 1.73 | 1.91 | vco, transistors | met |
| lock_typical (`loop.hold_error_ps`) | at most 25 ps | 7.9 | | | loop, settling run | met |
| lock_corners (`loop.hold_error_ps`) | at most 25 ps | 7.9 | 5.1 | 8.1 | loop, settling run | met |
| cycles_count (`cycles.count_error`) | at most 0 | 0 | 0 | 0 | cycles, whole transistor deck | met |
| cycles_correction (`cycles.sign_errors`) | at most 0 | 0 | 0 | 0 | cycles, whole transistor deck | met |
| power (`cycles.power_mw`) | at most 40 mW | 20.4 | | | cycles, whole transistor deck | met |

The last run ends `SIGNOFF OPEN`: every row that is not in the table belongs to a part that is not built yet (the phase-domain model, the noise budget, the pump and duty benches, the logic and its flow), and `signoff/pending` lists each with its reason. The planted tail-ratio fault (`tests/faults/tail_ratio.patch`) is caught by `gm_margin`.

The settling run starts 2 MHz and 300 ps from lock and runs 320 reference cycles. Its hold error is read at the PFD's buffered clocks. The whole transistor deck runs ten reference cycles started 100 ps from lock after a five-cycle warm-up (`doc/loop_bringup.md`).

## Use

The main job closes the loop at typical and writes the lock transient, `doc/lock_transient.png`:

    make lock

The tests are the project's own pytest cases, then the whole sign-off of every configuration in `signoff/`:

    make check

`make check` needs `signoff`, the project's sign-off tool, on the PATH, with ngspice and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list. `.ci/run` installs the Python packages (`requirements.txt`) and runs `make check`.

Single benches while designing:

| Command | What it runs |
|---|---|
| `make CORNER=slow cml_div2` | one block deck of `benches/` at a corner (`make varactor` prints the varactors' C-V and the bank's steps) |
| `TOMVARA_CORNER=fast python3 benches/vco.py` | one sign-off bench alone |
| `signoff sim signoff/tomvara.toml cycles --corner tt` | one sign-off bench through signoff |
| `make lsweep` | the pair's channel-length sweep (`doc/vco_length_sweep.md`) |
| `python3 tools/loop_cost.py` | the whole transistor deck's cost on a 20 ns slice |

## Documents

- `doc/design_review.rst`: the review of the plan, each case with the test or run that covers it.
- `doc/failures/`: each design failure with its cause and fix.
- `doc/vco_length_sweep.md`, `doc/loop_cost.md`: recorded sweeps.
- `doc/tuning.png`, `doc/lock_transient.png`: tuning curves and the lock transient.
