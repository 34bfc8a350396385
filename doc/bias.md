# Bias cell

The bias cell `bias` makes every bias current of the IP and the regulator's reference voltage from three references: a constant-gm core for the dividers, converters, detector and monitor, a V/R reference for the pumps, and a bandgap for `vref` and the oscillator's tail. One enable turns the whole cell off.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `en` | in | high enables the cell, low turns every output off |
| `ib_tail` | out | 104 uA at tt into the tail's reference diode, `vref` across res_high_po |
| `ib_div1`, `ib_div2` | out | 100 and 75 uA, constant-gm |
| `ib_c2c1`, `ib_c2c2` | out | 50 uA each, constant-gm |
| `ib_cpp` | out | 44 uA, V/R reference |
| `ib_cpi` | out | 3 uA, V/R reference |
| `ib_det` | out | 20 uA, constant-gm |
| `ib_mon` | out | 10 uA, constant-gm |
| `ib_ldo` | out | 20 uA, constant-gm, for the regulator's error amplifier |
| `vref` | out | 1.17 V bandgap reference for the regulator, gates only |

## Constant-gm core

A 4:1 NMOS pair with a 9.2 kOhm xhigh_po source resistor sets 10 uA in the core, so the unit NMOS's gm is 1/Rs and follows the resistor rather than the mobility. Every output is a multiple of a 2.5 uA PMOS finger (2.25 um at L 1, gm/ID 10). The core has a start-up device that pulls `pcore` low only while `nbias` sits at vss. The core's current rises about 75 % from -40 to 125 C, which is why the oscillator's tail no longer comes from it.

## V/R reference for the pumps

A 10 uA amplifier holds vdd/2 across Rset (45 kOhm xhigh_po), and the PMOS units that drive Rset are copied to `ib_cpp` and, through a 10:3 NMOS mirror, to `ib_cpi`. The pump current times the filter's xhigh_po resistor then follows only the supply. The divider that makes vdd/2 is a pair of 100 kOhm res_high_po resistors with a switch at the foot, so it draws nothing with `en` low. It was xhigh_po until the static offset deck met a singular matrix at `set_point` at ff, 1.89 V, 125 C (failure note on the set point's DC path).

## Bandgap and vref

`vref` must not follow vdd, must stay within about 4 % over process, temperature and supply, and must move at most 0.5 mV from 1.71 to 1.89 V, because the regulator multiplies it by about 1.18 into vosc. We use a bandgap on the kit's vertical PNP (`sky130_fd_pr__pnp_05v5_W0p68L0p68`) with its own amplifier.

- Two branches carry equal currents from matched low-Vt PMOS sources. Branch a has one PNP, branch b eight in parallel with 12.3 kOhm of res_high_po in series. An NMOS-input amplifier, biased from the core's `nbias`, holds the tops of the two branches equal, so the resistor carries the pair's delta Vbe and each branch carries a PTAT current.
- Each branch also has a 78.6 kOhm lift resistor above its PNP. The top of branch a is then Vbe plus 6.4 times delta Vbe, a bandgap voltage, and the amplifier's inputs sit near 1.17 V, well clear of its tail at every corner.
- `vref` is a replica of branch a outside the loop: a third matched PMOS into 78.6 kOhm and one PNP. Its PMOS sees the same drain voltage as branch a's at every supply, so their output conductances cancel. A separate output branch into a larger resistor moved 1.3 mV over the supply range, because its drain sat 0.18 V higher than the branches'. The replica also drives `vref` from 84 kOhm rather than from the loop's own node, which is about 0.7 MOhm.

The arithmetic at tt, 27 C, from the bias deck's operating point:

| Quantity | Value |
|---|---|
| delta Vbe across 12.3 kOhm | 60.0 mV, against an ideal 55.3 mV (n Vt ln 8), because the single PNP runs nearer its high-injection knee |
| branch current | 60.0 mV / 12.3 kOhm = 4.88 uA, PTAT |
| Vbe of the single PNP at 4.88 uA | 0.789 V, falling 1.46 mV/K (0.883 V at -40 C, 0.642 V at 125 C) |
| lift term | 78.6 / 12.3 x 60.0 mV = 0.384 V, rising 1.48 mV/K |
| vref | 0.789 + 0.384 = 1.173 V |

The resistor ratio sets the lift term, so the resistors' own spread and temperature coefficient drop out. Low-Vt PMOS sources are needed because the standard PMOS needs 1.3 V of |Vgs| at 5 uA at ss and -40 C, which at 1.71 V would leave the amplifier's output under its input pair's drain. L 4 gives the sources matching and output resistance. The amplifier's input pair is at L 2 for gain, because vref moves by about seven times any change of the amplifier's offset.

Start-up follows the core's scheme. A weak PMOS pulls `bg_kick` high while `en` is high, an NMOS on the top of branch a pulls it low once the bandgap runs, and `bg_kick` drives a weak NMOS (L 2) that pulls the PMOS gates down. A stronger kick with 3 pF of compensation dragged the gates far below their working point before the amplifier's tail current was up, and vref sat near 1.5 V for about 700 ns. With the weak kick and 1 pF the cell settles in about 400 ns at every corner. A 0.2 uA step injected into branch b settles without ringing at tt, slow and fast.

With `en` low the bandgap's PMOS gates are held at vdd. `vref` is then undriven, and the low-Vt sources' leakage of picoamperes into a PNP holds it at 0.4 to 0.55 V at ff.

## Tail reference

The tail amplifier holds `vref` across `XRtail` (57 kOhm res_high_po), and the two PMOS units that drive it are copied ten times to `ib_tail`. The set point used to be vdd/2, so the tail rose 10 % over the supply range. `vref` is flat, so the resistor's +0.5e-3/K leaves the tail about 8 % lower at 125 C than at -40 C, the same slope as the vdd/2 scheme had.

We first built a flat tail. A fourth bandgap unit fed its PTAT current into 240 kOhm to vss in parallel with 110 kOhm and a PNP, a set point of 0.844, 0.892 and 0.932 V at -40, 27 and 125 C at tt that rose by the resistor's coefficient (commit 276e71b). The tail then held within 1 to 2 % over temperature, but the oscillator's band fell at 125 C. The model bench on 8a2ab01 with that set point gave `search_vint_offset_v` 0.9 V at tt, because the search at 128.125 MHz and 125 C found code 0 at 4082 counts of 4096 and ended in cal_fail, and `int_cover_ratio` fell to 0.76, 0.69 and 0.83 at tt, slow and fast. With `vref` across the resistor the same bench gives 0.041 V at tt and 0.91, 0.76 and 1.07 (section Oscillator benches). A flat or rising tail must wait until the tank is re-centred on `vosc`, and the PTAT set point was removed, which also takes its noise out of the tail's term.

The reference units drive `XRtail` at `vref` (1.17 V) while the tail units drive vco_tail's diode near 0.83 V, so their Vsd differ by 0.35 V. At L 1 the reference units, closer to the edge of saturation at 1.71 V, gained more current with vdd than the tail units, and the tail fell 2.5 %/V of vdd (3.953 to 3.936 mA from 1.71 to 1.89 V at fast). With the tank on `vosc` that was the largest path left for supply pushing, 13.5 MHz/V at fast against the specification's 10. Holding the bias cell's supply alone took it to 2.8 MHz/V. The mirror is now 1.35 um fingers at L 1.5, which gives 5.4, 4.3 and -1.2 MHz/V at tt, slow and fast (`vco` bench on f2ca3f6). L 2 overshot to -15.9 MHz/V at fast.

With `en` low the tail's shut device holds the tail units' gates at vdd.

## Results

The block deck `benches/bias.sp` (`make CORNER=tt bias`, gear integration, failure note on the bias deck's divider loads) starts the cell with `en` rising at 200 ns and reads every output at 3 us into the loads of the top level. It then solves operating points with `en` high at 1.71 and 1.89 V at the corner's process and temperature (`vref_line_mv`), and at -40 and 125 C at the corner's supply. Every figure in this table is from commit 276e71b.

| Figure | tt | slow | fast | Before (7441d69, tt / slow / fast) |
|---|---|---|---|---|
| `ib_tail_ua` | 104.0 | 93.58 | 115.8 | 104.0 / 84.57 / 127.3 |
| `ib_div1_ua` | 97.88 | 103.6 | 97.62 | 102.2 / 103.5 / 97.62 |
| `ib_div2_ua` | 74.04 | 81.06 | 73.61 | 72.69 / 81.07 / 73.61 |
| `ib_c2c1_ua`, `ib_c2c2_ua` | 49.95 | 55.18 | 49.53 | 50.13 / 55.18 / 49.53 |
| `ib_cpp_ua` | 44.12 | 36.49 | 54.49 | 44.13 / 36.50 / 54.50 |
| `ib_cpi_ua` | 3.086 | 2.597 | 3.782 | 3.087 / 2.597 / 3.783 |
| `ib_det_ua` | 20.02 | 22.11 | 19.86 | 20.03 / 22.11 / 19.86 |
| `ib_mon_ua` | 10.04 | 11.10 | 9.977 | 9.994 / 11.10 / 9.977 |
| `ib_ldo_ua` | 20.02 | 22.11 | 19.86 | |
| `disabled_na` | 0.056 | 3.37 | 0.048 | 0.056 / 3.37 / 0.048 |
| `startup_ns` | 401.4 | 403.2 | 346.5 | 375.2 / 403.5 / 321.9 |
| `vref_v` | 1.1725 | 1.1704 | 1.1740 | |
| `vref_line_mv` | 0.216 | 0.294 | 0.185 | |
| `vref_cold_v` | 1.1729 | 1.1725 | 1.1740 | |
| `vref_hot_v` | 1.1753 | 1.1704 | 1.1832 | |

The constant-gm outputs did not move. With ideal 0.9 V loads the operating point gives the same `pcore` (0.6506 V) and the same 99.89 uA on `ib_div1` before and after. The deck's `ib_div1_ua` at tt differed because the earlier run read a current still swinging at 3 us (93.6 uA at 2.9 us, 102.2 uA at 3.0 us), where this run holds 97.88 uA. At slow and fast every constant-gm and V/R output agrees within 0.3 %.

The tail no longer follows the supply. With `vref` across `XRtail` (commit c04adc6) `ib_tail` is 103.8, 89.05 and 121.0 uA at tt, slow and fast, against 104.0, 84.57 and 127.3 uA with the vdd/2 set point, so it is 5 % higher at slow (1.71 V) and 5 % lower at fast (1.89 V). The `ib_tail_ua` row above and the column of the range table below are from the flat set point of 276e71b.

Further figures of `vref` at tt from small-signal runs of the cell alone on commit 65a9d98:

| Figure | Value |
|---|---|
| output resistance, DC to 10 MHz | 84 kOhm |
| supply rejection | 58.5 dB at DC and 10 kHz, 36 dB at 1 MHz |
| noise density | 17 uV/sqrt(Hz) at 10 Hz, 2.6 at 1 kHz, 1.2 at 10 kHz, 0.85 from 100 kHz to 1 MHz |
| noise, 10 Hz to 10 MHz | 1.43 mV rms |
| mismatch, 16 samples of the kit's mismatch models (fixed seeds 1 to 16) | mean 1.180 V, sigma 37.7 mV (3.2 %) |

The white noise is the PMOS sources' current noise in about 84 kOhm, raised by the loop's gain of about seven. The regulator's reference filter must take it down, since 10 nV/sqrt(Hz) on vosc at 1 MHz is already a noticeable term. A first-order filter at 10 kHz leaves about 8.5 nV/sqrt(Hz) at 1 MHz, and one at 1 kHz about 0.85.

Mismatch is the largest spread. Process, supply and temperature move `vref` over 1.1704 to 1.1832 V at tt, slow and fast (-0.2 % to +0.9 % of 1.1725 V), while mismatch alone gives a sigma of 3.2 %. The amplifier's offset, the PMOS sources' mismatch and the lift resistors' mismatch each appear multiplied by the loop's gain. Four times the area in every bandgap MOS device halved the sigma to 1.9 % in the same samples, but 12 pF of gate on `bg_gate` slowed the start-up to 1.3 to 1.6 us, so that step was not taken.

## Static offset deck over the range

`tools/crossings.py --benches bias static_offset ldo` ran the three decks at the four crossings and twelve vertices on commit c04adc6. Every run met, and no `static_offset` log holds a singular matrix, `ff_1v89_hot` included. The bias deck's cold and hot figures are at the point's process and supply. The regulator deck's figures from the same run are in the regulator note, section Results.

| Point | `vref_v` | `vref_line_mv` | `vref_cold_v` | `vref_hot_v` | `ib_tail_ua` | `startup_ns` | `static_offset_int_ps` | `static_offset_prop_ps` |
|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 1.173 | 0.2025 | 1.173 | 1.17 | 97.04 | 730.2 | -1.847 | 34.05 |
| `fast_hot` | 1.183 | 0.3982 | 1.174 | 1.183 | 112.6 | 250 | 4.571 | 18.24 |
| `slow_rc_low` | 1.193 | 0.2029 | 1.178 | 1.193 | 121.8 | 272.1 | 15.64 | 34.71 |
| `fast_rc_high` | 1.169 | 0.1981 | 1.169 | 1.161 | 90.25 | 624.6 | 8.656 | 15.04 |
| `tt_1v71_cold` | 1.173 | 0.1903 | 1.173 | 1.175 | 107 | 537.6 | 6.492 | 29.93 |
| `tt_1v71_hot` | 1.175 | 0.3034 | 1.173 | 1.175 | 98.55 | 294.8 | 8.802 | 26.94 |
| `tt_1v89_cold` | 1.173 | 0.1903 | 1.173 | 1.175 | 106.6 | 470.4 | 9.045 | 22.9 |
| `tt_1v89_hot` | 1.175 | 0.3034 | 1.173 | 1.175 | 98.12 | 233.4 | 2.846 | 21.24 |
| `ss_1v71_cold` | 1.173 | 0.2025 | 1.173 | 1.17 | 97.04 | 730.2 | -1.847 | 34.05 |
| `ss_1v71_hot` | 1.17 | 0.2937 | 1.173 | 1.17 | 89.05 | 383.5 | 13.17 | 34.83 |
| `ss_1v89_cold` | 1.173 | 0.2025 | 1.173 | 1.171 | 96.8 | 662.8 | 8.596 | 27.35 |
| `ss_1v89_hot` | 1.171 | 0.2937 | 1.173 | 1.171 | 88.72 | 330.4 | 7.42 | 28.18 |
| `ff_1v71_cold` | 1.174 | 0.1855 | 1.174 | 1.183 | 121.5 | 384.1 | 11.77 | 20.25 |
| `ff_1v71_hot` | 1.183 | 0.3982 | 1.174 | 1.183 | 112.6 | 250 | 4.571 | 18.24 |
| `ff_1v89_cold` | 1.174 | 0.1855 | 1.174 | 1.183 | 121 | 323.4 | 9.715 | 15.94 |
| `ff_1v89_hot` | 1.183 | 0.3982 | 1.174 | 1.183 | 112 | 188.5 | 0.2193 | 14 |

Over the 16 points `vref` lies between 1.161 and 1.193 V (-1.0 % to +1.7 % of 1.1725 V), and `vref_line_mv` is at most 0.398 (ff at 125 C). The start-up is longest at ss, -40 C (730 ns at 1.71 V). The tail follows the resistor corner and temperature, from 88.7 uA (ss, 1.89 V, 125 C) to 121.8 uA (ss, low resistors, 125 C).

## Oscillator benches

The oscillator and model benches ran alone (`TOMVARA_CORNER=C python3 benches/gm.py`, `vco.py` and `model.py`) on commit c04adc6, with this cell, the long tail and the extracted tank, against the README's results table on 6222bf7. The flat tail's model runs are from 8a2ab01.

| Figure | tt | slow | fast | 6222bf7 (tt / slow / fast) | Flat tail, 8a2ab01 |
|---|---|---|---|---|---|
| `gm.ratio_min` | 4.742 | 3.298 | 6.311 | 4.74 / 3.18 / 6.50 | 3.431 at slow |
| `vco.fmin_ghz` | 3.744 | 3.617 | 3.800 | 3.751 / 3.617 / 3.796 | |
| `vco.fmax_ghz` | 4.263 | 4.240 | 4.219 | 4.265 / 4.257 / 4.199 | |
| `vco.overlap_min_mhz` | 127.6 | 130.7 | 105.5 | 125.9 / 134.7 / 97.7 | |
| `vco.stress_v` | 1.834 | 1.741 | 1.925 | 1.833 / 1.740 / 1.925 | |
| `vco.tail_ma` | 3.440 | 2.932 | 4.036 | | |
| `model.search_vint_offset_v` | 0.041 | 0.045 | 0.945 | 0.038 / 0.042 / 0.945 | 0.900 / 0.055 / 0.945 |
| `model.int_cover_ratio` | 0.911 | 0.760 | 1.070 | 0.86 / 0.73 / 1.05 | 0.761 / 0.691 / 0.827 |
| `model.ramp_unlocks` | 15 | 35 | 9 | 23 / 43 / 11 | 50 / 58 / 53 |
| `model.jitter_ps` | 0.643 | 0.507 | 0.903 | 0.872 / 0.532 / 1.395 | 0.675 / 0.549 / 0.961 |

The pair's margin at slow rises because the tail no longer falls with the supply (89.1 against 84.6 uA at 1.71 V). At fast the tail is lower for the same reason, which lifts the band's top by 20 MHz.
