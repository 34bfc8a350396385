# Control logic

The logic is one SystemVerilog top, `rtl/tomvara_ctrl.sv`, clocked by `ref_half` (62.5 MHz at a 125 MHz reference). It brings the loop up from reset, picks the bank code, releases the loop, watches lock and trims the forwarded clock's duty. Every flop has an asynchronous reset, released in step with its own clock.

`fb_half` edges are counted in their own domain by a 16-bit counter that also keeps a Gray copy of its value (`rtl/fb_counter.sv`). The Gray value crosses into `ref_half` through two flops and is turned back into binary there (`rtl/gray_sync.sv`), so a sample taken during an edge is off by one count at most. The counter leaves reset only after two `fb_half` edges, because `fb_half` is still while the oscillator is off. `vi_hi`, `vi_lo` and `duty_hi` each pass through a two-flop synchroniser (`rtl/sync2.sv`).

| Module | File | Role |
|---|---|---|
| `sequencer` | `rtl/sequencer.sv` | states below, drives `en`, `vco_en`, `preset`, `cp_en` |
| `band_search` | `rtl/band_search.sv` | bank code from `fb_half` counts |
| `lock_detector` | `rtl/lock_detector.sv` | lock and loss of lock |
| `duty_search` | `rtl/duty_search.sv` | `trim` and `chop` |
| `ctrl_regs` | `rtl/ctrl_regs.sv` | register bus |

The RTL synthesises in yosys (`read_slang` of `rtl/*.sv`, `synth -top tomvara_ctrl`) to 2282 generic cells, 346 of them flops, checked by `tests/test_logic_synth.py`. The stock flow maps it to 3072 sky130hd cells (fill, decap and taps left out), whose timing and power are in the logic flow notes.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `ref_half` | in | logic clock, the reference halved |
| `rst_n` | in | asynchronous reset, active low |
| `fb_half` | in | feedback halved, counted in its own domain |
| `duty_hi`, `vi_hi`, `vi_lo` | in | detector and vi monitor flags, synchronised inside |
| `reg_addr[3:0]`, `reg_write`, `reg_wdata[15:0]` | in | register bus, sampled on the rising `ref_half` edge |
| `reg_rdata[15:0]` | out | registered read data, valid one cycle after the address |
| `en` | out | bias enable |
| `vco_en` | out | oscillator tail enable |
| `preset` | out | holds vi at its preset level |
| `cp_en` | out | enables both pumps |
| `chop` | out | duty detector input swap |
| `bank[3:0]`, `trim[4:0]` | out | bank code and duty trim |

## Sequence

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| RESET | 0 | everything off, `preset` high | next cycle |
| BIAS | 1 | `en` | 2048 cycles (32.8 us) |
| OSCILLATOR | 2 | `en`, `vco_en` | 128 cycles (2.0 us) |
| SEARCH | 3 | `preset` high, `cp_en` low | the search ends, to FAIL on `cal_fail` |
| RELEASE | 4 | `preset` low, `cp_en` low | 4 cycles |
| LOCK_WAIT | 5 | `cp_en`, detector running | lock |
| DUTY | 6 | duty search running | the search ends |
| READY | 7 | loop running, detector watching | restart or reset |
| FAIL | 8 | `preset` high, `cp_en` low, code parked at 8 | restart or reset |

`preset` opens four cycles before the pumps start, so `cp_en` is never high with `preset` high. From reset release the sequence takes about 13700 `ref_half` cycles to READY in the logic bench (219 us at 125 MHz), of which the search takes 10336. A loss of lock after READY sets the sticky flags and the detector starts acquiring again. The sequencer does not search again by itself, so the code never moves under traffic.

The bias wait is set by the oscillator supply. `en` starts the bias cell's bandgap and the regulator together, and `vosc` comes within 2.5 mV of its final value 21.3 us after `en` at ss, 1.71 V, -40 C and 23.2 us at worst over the 16 crossings and vertices (ss, 1.71 V, 125 C, block deck on c04adc6). With the tank, the filters and the monitor on `vosc`, their 60 uA of dividers and Cint's 40 pF load the regulator from `en` on, and the block deck with that load gives the same 21.3 and 23.2 us at those two points (`make ldo` on 4fb004d). 2048 cycles last 32.8 us at 125 MHz and 27.3 us at the 150 MHz reference of the out-of-range cases. The tail's 3.5 mA step at `vco_en` pulls `vosc` down by about 0.1 V, which recovers to 2.5 mV in 1.64 us, inside the oscillator wait of 128 cycles. Every logic bench case checks that no count window opens before both times have passed since the last rise of `en` and `vco_en`.

## Band search

The pumps are off and vi is held at its preset during the whole search. Frequency falls as the code rises. Each reading waits 16 cycles after the code change, then counts `fb_half` edges over a window of `ref_half` cycles, so a count equal to the window means the oscillator sits at N fref.
- A binary search over bits 3 to 0 counts over 512 cycles (7.8 MHz a count at 125 MHz) and keeps a bit while the count is at least 512.
- The code found and the one above it (codes 14 and 15 when the search ends on 15) are counted over 4096 cycles (0.98 MHz a count), and the one nearer the target is taken, the lower code on a tie.
- A step under 8 counts between the two neighbours fails the search, which catches a dead tank whose divider free-runs.
- A target beyond code 0 or code 15 is accepted on that code only when it lies within half the measured step beyond it. Otherwise the search fails.

On a failure `cal_fail` is set, the code is parked at 8, `preset` stays high and `cp_en` stays low. Both neighbour counts stay readable.

## Lock detector

The detector runs from the loop's release. It counts `fb_half` edges over windows of `LOCK_WINDOW` cycles (256 after reset) and declares lock after 4 windows in a row within one count of the window, with neither vi flag seen. From lock on it keeps a running fb minus ref difference, one count a cycle, that is never reset while locked. In lock the count is read near its own edges, so the difference can sit one count off zero from the lock cycle on. Lock is therefore lost when the lowest and the highest difference since lock are 2 apart, or when a synchronised `vi_hi` or `vi_lo` is seen, and the cause is kept in the status register. A shift of 2 counts (four fb slips) is flagged at any sampling phase.

## Duty search

The search runs a 5-bit successive approximation with `chop` low, then again with `chop` high, and drives the average of the two codes, rounded up. Every trial code is held for `DETECTOR_WAIT` cycles before the synchronised `duty_hi` is read. A higher code gives a higher duty and `duty_hi` high means duty above 50 % in both chop states, so a trial bit is kept while `duty_hi` is low. The reset wait of 16 cycles (256 ns) is ten time constants of the detector's 25 ns average.

## Registers

All registers are 16 bits. A write takes effect at the next `ref_half` edge.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x0000 | 0 restart (write 1, reads 0), 1 bank override, 2 trim override, 3 clear sticky flags (write 1, reads 0) |
| 0x1 | STATUS | r | 0x0000 | 3:0 state, 4 lock, 5 cal_fail, 6 lost (sticky), 7 lost on count (sticky), 8 lost on vi_hi (sticky), 9 lost on vi_lo (sticky), 10 ready |
| 0x2 | BANK | rw 3:0 | 0x0008 | 3:0 override code, 7:4 searched code, 11:8 driven code |
| 0x3 | TRIM | rw 4:0 | 0x0010 | 4:0 override trim, 9:5 searched trim, 14:10 driven trim |
| 0x4 | LOCK_WINDOW | rw 9:0 | 0x0100 | window in `ref_half` cycles, at least 2 |
| 0x5 | DETECTOR_WAIT | rw 9:0 | 0x0010 | cycles per duty step, at least five detector time constants |
| 0x6 | COUNT_LOW | r | 0x0000 | 4096-cycle count at the lower neighbour code |
| 0x7 | COUNT_HIGH | r | 0x0000 | 4096-cycle count at the upper neighbour code |
| 0x8 | DUTY_CODES | r | 0x0000 | 4:0 code with chop low, 12:8 code with chop high |
| 0x9 | LOCK_COUNT | r | 0x0000 | count of the last window |
| 0xA | LOCK_DIFFERENCE | r | 0x0000 | running fb minus ref difference, signed |

Restart returns the sequencer to RESET, stops a search that is running and clears the sticky flags and `cal_fail`. The overrides act on the outputs at once and leave the searched values in place.

## Logic bench

`benches/logic.py` (bench `logic`) compiles `rtl/`, the loop model `benches/logic/loop_model.sv` and the testbench `benches/logic/logic_tb.sv` with `iverilog -g2012` and runs each case with `vvp`. A case that does not compile, crashes, hits its cycle limit or prints no result line counts as a failure. The bench prints `failures` and `cases`.

The loop model follows the equations of `tomvara/model.py` at one fitted temperature, in `real` arithmetic at the reference rate: PFD pulses with the reset overlap, both pumps on their filters in closed-form segments, the oscillator as 1/f² in code and vi with Kp scaled by (f/f_ref)³, the divider, slips, and the vi monitor flags with their release levels. It drives `ref_half` and `fb_half` with real edge times. A lost or extra fb edge from a slip removes or adds an `fb_half` edge in that cycle. `duty_hi` comes from a duty that is linear in the trim code, averaged with the detector's 25 ns time constant, and compared with an offset that changes sign with `chop`. `tests/test_logic_model.py` runs 400 reference cycles from a 300 ps and 20 mV (about 4 MHz) error in Icarus and in `tomvara/model.py`. The two agree within 1e-23 s of phase, so they differ only by rounding.

The parameter sets are in `tests/cases/logic_sets.json`, which `tools/logic_params.py` generates from the `vco` bench's tuning runs, the vi monitor's deck `benches/vi_mon.sp` (trip and release levels, run as `make CORNER=... vi_mon` does it) and the architecture's first-cut loop. Kp is the architecture's 50 MHz/V at 4 GHz, scaled with the cube of frequency as the model does, and the span sets give it the architecture's 20 % spread budget with 20 % to spare. Sets `low` and `high` put the bank steps, Ki, the pump currents and the trips' distance from centre 20 % beyond the least and the largest of the three corners, with the 5 % pump mismatch of the spur budget in opposite directions. Sets `slow_-40` and `slow_125` are the model bench's own fit at slow at its two temperature ends, added with `--model`, with the pumps' measured mismatch and offset charges.

| Set | C | Bank (GHz) | Steps (MHz) | Ki (MHz/V) | Kp (MHz/V) | Ip, Ii up/down (uA) | Trips (V) | Runs |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 3.616 to 4.250 | 37.1 to 48.2 | 397 to 499 | 37 to 60 | 320/320, 24.0/24.0 | 0.497, 1.302 | `TOMVARA_CORNER=tt python3 benches/vco.py`, `benches/vi_mon.sp` at tt |
| hot | 125 | 3.423 to 4.184 | 42.1 to 57.4 | 365 to 508 | 31 to 57 | 320/320, 24.0/24.0 | 0.472, 1.237 | the same at slow |
| cold | -40 | 3.716 to 4.226 | 29.2 to 39.1 | 337 to 412 | 40 to 59 | 320/320, 24.0/24.0 | 0.522, 1.367 | the same at fast |
| low | 125 | 3.541 to 4.150 | 33.7 to 45.9 | 272 to 334 | 22 to 36 | 250/262, 18.7/19.7 | 0.549, 1.161 | slow, 0.8 x the corners' least |
| high | -40 | 3.659 to 4.271 | 35.1 to 46.9 | 461 to 611 | 55 to 88 | 394/374, 29.5/28.1 | 0.437, 1.451 | fast, 1.2 x the corners' largest |
| slow_-40 | -40 | 3.603 to 4.413 | 45.8 to 61.6 | 334 to 544 | 30 to 56 | 278/309, 25.5/25.5 | 0.471, 1.236 | `TOMVARA_CORNER=slow python3 benches/model.py`, its -40 C fit |
| slow_125 | 125 | 3.423 to 4.185 | 43.0 to 58.1 | 341 to 560 | 34 to 61 | 273/311, 32.9/27.7 | 0.472, 1.237 | the same, its 125 C fit |

The bench computes each search case's expected code from the set's own frequencies at the vi preset. Any code within 2 MHz of the nearest one is accepted, and a target more than half the end step beyond an end code must fail. Every case also checks that `cp_en` is never high with `preset` high, never before the search has ended, and never after `cal_fail`.

| Case | Set | Reference (MHz) | Asserts |
|---|---|---|---|
| `search_<set>_<reference>` | hot, cold, low, high | 121.875, 125, 128.125 | expected code, ready, vi within 0.2 V of centre, trim within one code of 50 %, then 16 windows of lock with no flag and no slip |
| `search_tt_125` | tt | 125 | the same |
| `search_slow_<C>_<reference>` | slow_-40, slow_125 | 121.875, 125, 128.125 | the same |
| `reference_100`, `reference_150` | tt | 100, 150 | `cal_fail`, code 8, pumps off for 2048 more cycles |
| `reference_100_hot`, `reference_150_cold` | hot, cold | 100, 150 | the same |
| `dead_oscillator` | tt | 125 | the same, with the divider free-running at exactly 4 GHz so that only the frozen count can fail it |
| `offset_10mhz` | tt | 125 | pumps dead and oscillator 10 MHz off from release: lock never held over 8 windows, and a count loss of lock whenever lock was seen |
| `slips_lost`, `slips_extra` | tt | 125 | four fb edges removed (or added) in a row after lock: count loss of lock, no vi cause |
| `slips_lost_other_phase`, `slips_extra_other_phase` | tt | 125 | the same with `fb_half` started in its other phase |
| `vi_high`, `vi_low` | tt | 125 | a frequency drift of 3 MHz/us that the loop tracks until vi crosses a trip: loss of lock on that flag alone |
| `reset_in_search` | tt | 125 | reset 3000 cycles into the search: outputs at reset values, then a clean search and lock |
| `restart_in_search` | tt | 125 | a restart from the bus 3000 cycles into the search: the search stops with no `cal_fail`, then a clean search and lock |
| `register_overrides` | tt | 125 | reset values, search counts, bank and trim overrides driven and read back, released to the searched values, then a restart that stops the loop and runs search and lock again |
| `duty_offset_high`, `duty_offset_low` | tt | 125 | a comparator offset of +1.7 % and -1.7 % of duty (about 30 mV) at 51.8 % and 48.7 % untrimmed duty: trim within one code of 50 %, the chop codes on the right sides |

`python3 benches/logic.py` runs the 36 cases with no failure in 65 s on one core. `tests/test_logic_twins.py` replays two recorded traces (`slips_lost`, `vi_high`) through the Python twins in `tomvara/control.py` and finds the lock flag, the difference, the search counts and codes and the duty decisions equal to the RTL's cycle by cycle.

The closed loop cannot be steered into the sampling phase that leaves the difference one count off zero at lock. `tests/test_logic_lock.py` therefore drives `rtl/lock_detector.sv` alone from `benches/logic/lock_detector_tb.sv` with edge counts and flags, in seven directed scenarios, and compares every cycle with the twin. One scenario locks with the difference at -1 and then adds two counts, which must lose lock.

The planted fault `tests/faults/lock_difference_cleared.patch` clears the running difference and its extremes at every window end. Case `offset_10mhz` then holds lock for 9214 cycles with no count loss of lock, so the bench reports 2 failures.

## Reset test

`benches/reset.py` (bench `reset`) runs `benches/reset/reset_tb.sv` twice: once with every input driven, and once with `fb_half` floating and `duty_hi` unknown until `vco_en` rises, as the dividers and the detector leave them before start-up. Every output bit, the read data of all 16 addresses included, is checked with `$isunknown` on each cycle from reset for 4000 cycles after release. It prints `unknown_outputs`, which is 0 on both runs.
