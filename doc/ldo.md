# Oscillator supply regulator

The regulator `ldo` (cells/ldo.spice) makes `vosc`, about 1.42 V, from vdd for the coil's centre tap and the tank's bias references. A PMOS pass device from vdd is mirrored twenty times from a diode on its own gate, and an NMOS driver sets the diode's current. A symmetrical OTA compares a divided `vosc` with the bias cell's `vref` behind a 6 kHz filter and drives the driver's gate through a lag network. 800 pF of MOS capacitance decouples `vosc`.

## Design

- Pass device. `xpass` is 3200 um wide at L 0.35 um. At 4 mA, ss and -40 C it runs at 1.25 uA/um, gm/ID about 13 and gm/gds about 25 with 0.2 V across it, so it stays in saturation at the least headroom. Its gate hangs from vdd through the diode `xsense` (one twentieth of it), so the gate follows vdd at every frequency and vdd reaches `vosc` only through the pass device's output resistance. The gate's pole is the diode's gm over about 7 pF, near 60 MHz by estimate.
- Driver. `xdriver` carries one twentieth of the pass current, 13 uA with the oscillator off and about 215 uA at full load.
- Error amplifier. The input pair is 80 um by 2 um a side at 80 uA, in weak inversion, for flicker and gm (about 1.6 mS). Three mirrors fold its currents onto the driver's gate, so that node sits at the driver's own Vgs at every corner whatever the inputs' common mode. The PMOS loads are LVT at L 2 so the pair keeps about 0.4 V across it at ss and -40 C. The NMOS turn mirror's Vgs is close to the driver's at full load, so both PMOS copies see one Vds and a move of vdd changes neither current more than the other.
- Lag network. 2.4 kOhm and 170 pF from the driver's gate to vss. Below the zero (about 400 kHz) the OTA's own output resistance gives the DC loop gain, above it the gain is gm times 2.4 kOhm.
- Feedback divider. 23 equal res_high_po units, 4 above `fb` and 19 below, so `vosc` = `vref` x 23/19, 1.420 V on the bandgap's 1.173 V. Its 150 uA is the minimum load with the oscillator off and empties the decoupling while `en` is low. The cell's 0 V source `vloop` between `vosc` and the divider is where the benches break the loop.
- Decoupling. 107000 um2 of NMOS gate, about 800 pF.
- Reference filter. 650 kOhm of res_high_po and 40 pF of MOS gate, a pole near 6 kHz. For the first 26 us after `en` rises an LVT transmission gate bypasses the resistor, which covers the bandgap's own start and settling.
- Enable. `en` low holds the pass gate at vdd, the driver's gate at vss and `ib` at vss, so only the divider remains on `vosc` and pulls it to vss.
- Quiescent current. The OTA takes eight `ib` units (160 uA) and its copies another 160 uA, the divider 150 uA, the driver 13 uA and `ib` itself 20 uA.

A temperature slope for the inversion varactor's bias is not in the feedback ratio yet. With equal units of one material the ratio is flat. A slope of 1 to 1.5 mV/K would move `vosc` 165 to 250 mV over the range, more than the 1.35 to 1.5 V window allows, so it waits for the tank-on-`vosc` step, where the window itself is revisited.

## Loop

We chose a decoupling-dominant loop. A Miller-compensated loop would need a minimum load of hundreds of uA to keep its output pole above 1 MHz with the oscillator off, and its rejection dips near the crossover where the Miller capacitor ties the pass gate to `vosc` instead of vdd. Here the decoupling's pole sets the crossover and the gate pole sits above it.

Above the lag zero the loop gain is

T = beta gm1 R_lag N gm_driver R_out / (1 + s R_out C_out)

with beta = 19/23 = 0.83, gm1 R_lag = 1.6 mS x 2.4 kOhm = 3.8, N gm_driver = 20 x 2 mS = 40 mS (the pass device's own gm) and C_out = 800 pF. The crossover is that gain times the output pole, beta gm1 R_lag N gm_driver / (2 pi C_out), about 25 MHz by this estimate and 11 to 17 MHz measured, because the pair and driver run at lower gm than the estimate. The gate pole near 60 MHz then costs about 15 degrees. Below the zero the OTA's output resistance raises the loop gain at 100 Hz to 67 to 73 dB with the oscillator on and 61 to 72 dB with it off.

With the oscillator off the pass device carries the divider's 150 uA, its gm falls about tenfold and the crossover falls to 1.1 to 1.9 MHz, still above the lag zero, so the loop keeps 55 degrees or more.

Above the crossover the rejection is the decoupling's impedance against the pass device's output resistance. At 10 MHz 800 pF is 20 Ohm against about 500 Ohm at the least headroom (gm/gds 25 over 50 mS), about 28 dB, and the loop's remaining gain brings it to the 31 dB measured at slow. The DC rejection (50 to 57 dB) is the bandgap's own line sensitivity (0.22 mV over 1.71 to 1.89 V) times 23/19.

The loop gain is measured with Middlebrook's double injection at `vloop`. One AC run injects a voltage in series (T_v = -v(vosc)/v(divider)), another injects a current into `vosc` (T_i = -i(vosc side)/i(divider side)), and T = (T_v T_i - 1)/(T_v + T_i + 2), which keeps the loading of both sides (tomvara/ldo.py, tested on known transfer functions in tests/test_ldo.py). The phase margin is 180 degrees plus the unwrapped phase at the first fall of |T| through one.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V, source of the pass device |
| vss | supply | ground |
| en | input | high enables, low holds `vosc` at vss with the pass device off |
| ib | input | 20 uA into the cell from the bias cell's `ib_ldo` |
| vref | input | the bias cell's bandgap, 1.173 V at tt, only gates on it |
| vosc | output | 1.42 V for the coil's centre tap and the tank's bias references, 4 mA or more |

## Benches

`benches/ldo.py` (bench `ldo`) runs the regulator with the oscillator on transistors as its load at the corner's process, supply and passives, at the corner's temperature and at -40 and 125 C. The bias cell gives `vref` and `ib`, `vco_tail` and the extracted `vco_tank` take the tail's current, and the coil's centre tap is on `vosc` in this deck only (the top level still has the tank on vdd). The first CML divider hangs on the tank as in the top level, the bank is at code 8, and vi and vp are at mid-rail.

For the AC runs the oscillator is held at its DC point, which is the symmetric one because the coil shorts both tank nodes to the centre tap. The pair and the real tail are linearised there. A vdd or `vosc` disturbance is common-mode to the tank and excites no differential mode, and the tank's resonance is far above the 100 MHz sweep, so the oscillation is not needed.

The bench prints the worst over its temperatures. Each dropout runs at the tail's current plus 1.5 mA, 4 mA or more (the least tail, 2.7 mA, is at ff, 1.89 V, -40 C with the high passives). `quiescent_ua` is the regulator's supply current and `ib` with the tail disabled. The noise is `.noise` of `vosc` at 1 MHz with every device of the deck on, the tail and bias cell included.

`benches/ldo.sp` is the plain block deck (`make ldo`, also in `make crossings`). It loads the regulator with 405 Ohm (3.5 mA) from its own bias cell and runs the operating point, the rejection, the loop gain with the load and without it, and the enable transient with a 3.5 mA step.

## Results

Command bench, `taskset -c 2,3 signoff sim signoff/tomvara.toml ldo --corner C` on 9652906 (schematic regulator, extracted tank).

| Figure | tt | slow | fast |
|---|---|---|---|
| psrr_min_db (10 kHz to 10 MHz) | 32.5 | 31.2 | 33.2 |
| psrr_dc_db | 52.6 | 50.6 | 51.7 |
| phase_margin_deg | 50.9 | 51.9 | 50.3 |
| crossover, oscillator on / off (MHz) | 12.7 / 1.2 | 11.5 / 1.1 | 14.1 / 1.4 |
| zout at 1, 3, 10 MHz (Ohm) | 13.3, 14.2, 16.0 | 14.9, 15.8, 17.8 | 11.8, 12.8, 14.1 |
| noise_nv at 1 MHz (nV/sqrt(Hz)) | 21.5 | 22.6 | 20.4 |
| vosc_min_v, vosc_max_v | 1.419, 1.425 | 1.417, 1.420 | 1.421, 1.436 |
| dropout_min_mv | 377 | 291 | 457 |
| quiescent_ua | 610 | 505 | 773 |
| tail_ma (least) | 3.25 | 2.98 | 3.64 |

At slow the -40 C end is ss, 1.71 V and -40 C with the slow passives, the point no CI corner visits: 53.7 dB of DC rejection, 33.1 dB least rejection, 291 mV of dropout at 4.5 mA and 51.9 degrees of margin. The least rejection in the band is at its 10 MHz edge at every corner and temperature. `TOMVARA_CORNER=slow_cold python3 benches/ldo.py` runs the same two points and gives the same figures. A bench run takes 7 to 18 s of wall time and about 30 CPU-s on two cores, the block deck 18 s. The plot doc/ldo.png (generated by tools/plot_ldo.py from the slow run above) shows the rejection and the loop gain at both temperatures with the oscillator on and off.

Outside CI the bench also ran at crossings and vertices of the range, `TOMVARA_CORNER=C taskset -c 2,3 python3 benches/ldo.py` on 9652906, each at the point's own temperature and both ends.

| Point | psrr_min_db | psrr_dc_db | phase_margin_deg | dropout_min_mv | vosc_min_v, vosc_max_v | quiescent_ua |
|---|---|---|---|---|---|---|
| fast_hot (ff, 1.71 V, low passives) | 30.7 | 50.7 | 52.4 | 278 | 1.421, 1.435 | 756 |
| slow_rc_low (ss, 1.71 V, low passives) | 30.5 | 54.4 | 53.3 | 265 | 1.426, 1.448 | 803 |
| fast_rc_high (ff, 1.89 V, high passives) | 33.3 | 51.7 | 49.3 | 475 | 1.406, 1.416 | 488 |
| tt_1v71_cold (tt, 1.71 V) | 31.0 | 50.9 | 51.9 | 288 | 1.419, 1.425 | 603 |
| ss_1v89_cold (ss, 1.89 V, high passives) | 33.6 | 54.0 | 49.9 | 471 | 1.417, 1.420 | 514 |

`dropout_min_mv` is measured at the corner's own supply, so the tt and fast rows of the first table are at 1.8 and 1.89 V. At 1.71 V and full load (the tail plus 1.5 mA, 4 mA or more) the same bench on 7ffc82f gives 287.6 mV for tt (`TOMVARA_CORNER=tt_1v71_hot`), 277.9 mV for ff (`ff_1v71_cold`) and 291.3 mV for ss (`ss_1v71_hot`), each the least of -40, 27 and 125 C, with 30.8 dB or more of least rejection and 51.0 degrees or more of margin. The least over every point run is at ss, 1.71 V, 125 C with the low passives: 265 mV from this bench on 9652906 (table above) and 264.5 mV from the block deck on c04adc6 at 3.5 mA.

Block deck, `taskset -c 2,3 make CORNER=C ldo` on b450792 (405 Ohm load).

| Figure | tt | slow_cold (ss, 1.71 V, -40 C) |
|---|---|---|
| vref_v, vosc_v | 1.173, 1.419 | 1.173, 1.419 |
| dropout_mv | 381 | 291 |
| quiescent_ua | 492 | 359 |
| psrr_dc_db, psrr_min_db | 54.8, 33.7 | 53.6, 32.8 |
| margin on / off (deg) | 52.5 / 57.4 | 50.8 / 60.7 |
| enable_us (vosc within 2.5 mV) | 19.9 | 21.3 |
| reference_us (vref within 2.07 mV) | 19.8 | 21.1 |
| step_us (3.5 mA step, within 2.5 mV) | 1.49 | 1.64 |
| undershoot_mv (20 ps edge) | 100 | 99 |

## Enable transient

At ss, 1.71 V and -40 C, with the bias cell enabled together with the regulator, `vosc` is within 2.5 mV of its final value 21.3 us after `en` rises. The bandgap alone takes 21.1 us to come within the same error, so the regulator adds almost nothing once its filter is bypassed for 26 us. The oscillator's 3.5 mA step at `vco_en`, applied as a current step with a 20 ps edge, settles within 2.5 mV in 1.64 us after a 99 mV dip. The real tail rises through its own gate filter over tens of ns, so its dip is smaller. The same deck on e358a78 at fast_hot, fast_rc_high, ff_1v89_hot and ss_1v89_hot gives 18.2 to 23.0 us from `en` (the longest at ss, 1.89 V, 125 C) and phase margins with the resistive load from 46.5 degrees (ff, 1.89 V, -40 C, high passives) up. Over the 16 crossings and vertices on c04adc6 (`tools/crossings.py --benches bias static_offset ldo`) the deck gives 16.5 to 23.2 us from `en` (the longest at ss, 1.71 V, 125 C), 264.5 mV of dropout at least (ss, 1.71 V, 125 C, low passives), `vosc` from 1.415 to 1.446 V and margins of 46.5 degrees and more with the load and 55.4 and more without it. The sequencer's bias wait is therefore 2048 `ref_half` cycles (32.8 us at 125 MHz, 27.3 us at 150 MHz) from the bias and regulator enable, and its oscillator wait of 128 cycles covers the step after `vco_en` (control logic note, section Sequence).

## Supply pushing

The regulator feeds the coil's centre tap, the tank's bank divider and holds, the bank's switch drivers (`bank_drv`), both loop filters' references and the vi monitor's trip string, and Cint and Cp hang from `vosc`. The varactors' gates therefore keep their distance under the wells whatever vdd does, and `vosc`'s own noise moves both sides of each varactor together. The `vco` bench runs the code nearest 4 GHz at 1.71 and 1.89 V with vi and vp held, with `vosc` fed three ways (on f2ca3f6):

| Corner | Code | On the regulator (row) | On an ideal 1.42 V source | Tied to vdd |
|---|---|---|---|---|
| tt | 7 | 5.36 | 6.06 | -362.7 |
| slow | 5 | 4.26 | 5.18 | -405.0 |
| fast | 8 | -1.24 | -0.83 | -207.8 |

MHz/V. The ideal column is every path that bypasses `vosc`, which is now the tail's reference in the bias cell and the first divider's load. At L 1 the tail's mirror let the tail fall 2.5 %/V of vdd, and the regulated figure at fast was 13.5 MHz/V; at L 1.5 the mirror's two branches move together (bias cell note, section Tail reference). The regulator's own share is under 1 MHz/V. Each figure is the difference of two frequencies read from the settled part of a 4.25 ns run, with a resolution of about 0.35 MHz/V.

The noise step runs the regulator on the bias cell with the oscillator's DC current as its load. At tt, 1 MHz, `vosc` carries 19.0 nV/sqrt(Hz) behind 11.6 Ohm of output impedance, and the oscillator moves 33 MHz/V with `vosc` when vi follows it on Cint and vp on lf_prop's divider (noise budget note).

## Limitations

- The output noise is 16 to 23 nV/sqrt(Hz) at 1 MHz, above the 10 nV/sqrt(Hz) that the phase-noise estimate of the Tomvara architecture (section Oscillator supply regulator) assumes. With the varactors referred to `vosc` it reaches the phase through 33 MHz/V only, where the architecture assumed the full supply gain. Most of it is the OTA's own noise inside the loop's bandwidth: with an earlier sizing, doubling the OTA's tail current took the block deck's figure at 1 MHz from 20.5 to 16.2 nV/sqrt(Hz). Halving it needs about four times the OTA's current, which the quiescent allowance does not leave at fast, or a lower-noise amplifier, so the noise budget must carry the regulator as it is.
- Below 1 MHz the bandgap's own noise dominates, passed by the 6 kHz filter and the divider's gain of 1.21: the block deck at tt on b450792 gives 710 nV/sqrt(Hz) on `vosc` at 10 kHz and 64 nV/sqrt(Hz) at 100 kHz, falling 20 dB a decade. The PLL suppresses it inside its 2 MHz bandwidth, but a lower filter corner (more capacitance, since a longer bypass is then needed too) would take it down further if the noise budget asks.
- 800 pF of MOS decoupling is 0.11 mm2, and the lag cap another 21000 um2.
- The least in-band rejection at slow is 31.2 dB, 1.2 dB over the stretch row. More comes only from more decoupling or a higher crossover, which the gate pole limits.
