# Tail current noise filter

The tail's gate filter now has its pole at 12.5 kHz, far below the loop's bandwidth, in place of 550 kHz. The noise budget had found that the tail current's low-frequency noise, acting on the tank's frequency through df/dI (-77 MHz/mA at tt, -103 MHz/mA at fast), made up most of the jitter, 2.15 of 2.18 ps at tt and 4.29 of 4.31 ps at fast, against the specification's 1.5 ps. Most of that noise was the flicker of the reference diode `xref`, copied 32 times by the mirror, and the thermal noise of the 58 kOhm filter resistor. Both passed the old filter almost whole up to 550 kHz, and the closed-loop tail term peaked near 300 kHz at tt.

## Change

- The filter is a 1.26 MOhm `res_xhigh_po` (w 0.69 um, l 400 um) and two 50 um MIMs (10.06 pF), so its time constant is 12.7 us. The old one was 58 kOhm and 5 pF.
- The bypass timer is a 630 kOhm `res_xhigh_po` (l 200 um) on the same 2 pF MIM, so the bypass turns off 0.89 us after `vco_en` rises at tt, 1.15 us at slow and 0.67 us at fast, taken where the timer node crosses vdd/2. It used to turn off after 0.24 us.
- The enable switch and both bypass switches are LVT NMOS with LVT PMOS in parallel. The gate sits near 0.9 V, and at slow and -40 C an NMOS with its gate at 1.71 V hardly conducts there. With the old regular NMOS switches the tail had not settled by the end of the sequencer's wait at slow and -40 C (table below).
- An NMOS empties the timer's capacitor while `en` is low, so a quick re-enable gets the whole bypass.
- `xref` and `xtail` are unchanged, so the ratio is still 32 tail fingers to one reference finger.

Resistances and capacitances are from an operating-point and AC run of the kit's devices at tt, with 0.9 V across them.

We did not enlarge the reference diode. At the same ratio it needs either more reference current from the bias cell or a larger tail device. After the change the tail's own flicker is larger than the reference's at 100 kHz and dominates at 1 MHz, so a larger reference alone would gain little.

## Settling

The tail must be within 1 % of its settled current 2.05 us after `vco_en` rises, when the sequencer's oscillator wait of 128 ref_half cycles ends. The times below are from `oscillator.tail_settling` (bias cell and `vco_tail`, schematic, the tail's drain held at 0.35 V, `vco_en` rising at 0.1 us, 3 us run), at each corner and temperature. The error at 2.05 us is read against the same deck run for 40 us, because the filter's time constant is longer than the 3 us run.

| Corner | Temperature | Time to 1 %, before | Time to 1 %, after | Bypass off, after | Error at 2.05 us, after |
|---|---|---|---|---|---|
| tt | -40 C | 0.92 us | 0.21 us | 0.89 us | -0.16 % |
| tt | 27 C | 0.41 us | 0.22 us | 0.89 us | -0.13 % |
| tt | 125 C | 0.22 us | 0.23 us | 0.89 us | -0.03 % |
| slow | -40 C | not settled (-3.3 % at 2.05 us) | 0.68 us | 1.15 us | -0.39 % |
| slow | 27 C | 1.81 us | 0.43 us | 1.15 us | -0.12 % |
| slow | 125 C | 1.08 us | 0.36 us | 1.15 us | -0.06 % |
| fast | -40 C | 0.13 us | 0.14 us | 0.67 us | -0.17 % |
| fast | 27 C | 0.13 us | 0.15 us | 0.67 us | -0.14 % |
| fast | 125 C | 0.13 us | 0.16 us | 0.67 us | -0.02 % |

Most of the error left at 2.05 us is the step of about -0.13 % when the bypass turns off, which then decays with the filter's 12.7 us. With `vco_en` low for 0.3 us and raised again, the tail settled within 1 % 0.72 us after the second rise (slow, -40 C, same deck).

ngspice leaves out the `res_xhigh_po` temperature coefficient (-2.47e-3/K on the model card, see the note on the tail current following the constant-gm bias), so the timer and the filter do not move with temperature in these runs. On silicon the timer would be about 17 % longer at -40 C and 24 % shorter at 125 C. The bypass would then turn off about 1.35 us after `vco_en` at slow and -40 C, still before 2.05 us, and about 0.51 us after it at fast and 125 C, after the tail has settled. The filter's pole moves the same way, from about 10.7 kHz at -40 C to 16.5 kHz at 125 C.

The block deck `make bias CORNER=X` still runs at tt, slow and fast. `ib_tail_ua` reads 103.96, 84.57 and 127.32 as before, and `startup_ns` 378, 405 and 326 against 378, 398 and 327 before.

## DC current

Tail current in an operating point of the same deck (schematic, drain at 0.35 V).

| Corner | -40 C before | -40 C after | 27 C before | 27 C after | 125 C before | 125 C after |
|---|---|---|---|---|---|---|
| tt | 3.0497 mA | 3.0496 mA | 2.9721 mA | 2.9721 mA | 2.8018 mA | 2.8002 mA |
| slow | 2.6751 mA | 2.6751 mA | 2.6048 mA | 2.6048 mA | 2.4552 mA | 2.4539 mA |
| fast | 3.5737 mA | 3.5737 mA | 3.4834 mA | 3.4834 mA | 3.2808 mA | 3.2782 mA |

The largest change is -0.08 % at fast and 125 C. We take it to be leakage on the gate node, which drops a little across the larger resistor. The ratio fault still applies to the cell and halves the current (1.4861 mA at tt and 27 C).

## Noise

Tail current noise density in nA/sqrt(Hz), from `.noise` of the deck of `oscillator.tail_noise` (bias cell and `vco_tail`, schematic) with every generator written and each `res_xhigh_po` body given its thermal noise as `noise.add_poly_bodies` does. Each corner is at its own temperature (27 C at tt, 125 C at slow, -40 C at fast).

| Corner | 10 kHz before | 10 kHz after | 100 kHz before | 100 kHz after | 1 MHz before | 1 MHz after | 10 MHz before | 10 MHz after |
|---|---|---|---|---|---|---|---|---|
| tt | 6.05 | 5.30 | 2.36 | 0.61 | 0.51 | 0.15 | 0.072 | 0.060 |
| slow | 4.78 | 3.90 | 1.88 | 0.44 | 0.36 | 0.12 | 0.058 | 0.050 |
| fast | 7.25 | 6.79 | 2.82 | 0.83 | 0.71 | 0.18 | 0.090 | 0.070 |

At 100 kHz and tt what is left is the filter resistor's body (0.39), the tail's own flicker (0.37) and the reference's flicker (0.27). At 1 MHz the tail's own flicker (0.14) is almost all of it. Without the bodies, as `oscillator.tail_noise` reads it, the density at tt falls from 2.25 to 0.46 at 100 kHz and from 0.41 to 0.145 at 1 MHz.

The model bench's last noise budget at tt on the previous cell (`TOMVARA_CORNER=tt python3 benches/model.py`) gave 3.08 ps, of which 3.05 ps came from the tail. Scaling its tail row at each offset by the square of the ratio of the densities above gives about 0.81 ps from the tail and 0.92 ps in all. The same scaling of the slow budget gives 0.20 ps and 0.49 ps. This is an estimate, and the budget must be run again on this cell at every corner, fast above all.

## Oscillator benches

The oscillator benches start the tank from its operating point, with `en` already high and the bypass already off. On code 8 at tt (`oscillator.survey`, schematic) the tail now reads 3.439 mA against 3.453 mA before, and the frequency 3987.3 MHz against 3985.9 MHz. We put this down to the start-up kick. When the oscillation starts, the tail node's step couples through the tail's gate-drain capacitance onto the gate, and that kick used to recover in about 0.3 us but now stays for the whole run. The frequency moves 0.1 MHz over the measuring window, as before. On silicon the oscillator starts while the bypass still holds the gate, so the kick is gone before the bypass turns off.

## Longer tail

The tail and the reference diode later went to L 1 um (commit 08609b2, note on tail current noise through the oscillator's current sensitivity). The tail's gate-drain capacitance is now about 62 fF against 2 fF at tt (the model's Cgd with the drain at 0.35 V), so the start-up kick on the gate is larger, and the tail's own 2.5 pF of gate is part of the filter's capacitance, so the second MIM is 37 um square. The table below is the same deck as above (`oscillator.tail_settling`, 3 us run, and the same deck run for 40 us for the error at 2.05 us) on that commit.

| Corner | Temperature | Time to 1 % | Bypass off | Error at 2.05 us | Tail current at 40 us |
|---|---|---|---|---|---|
| tt | -40 C | 0.18 us | 0.89 us | -0.15 % | 3.2822 mA |
| tt | 27 C | 0.19 us | 0.89 us | -0.15 % | 3.1928 mA |
| tt | 125 C | 0.21 us | 0.89 us | -0.04 % | 3.0015 mA |
| slow | -40 C | 0.33 us | 1.15 us | -0.14 % | 2.8376 mA |
| slow | 27 C | 0.29 us | 1.15 us | -0.14 % | 2.7619 mA |
| slow | 125 C | 0.29 us | 1.15 us | -0.07 % | 2.6003 mA |
| fast | -40 C | 0.13 us | 0.67 us | -0.20 % | 3.8957 mA |
| fast | 27 C | 0.14 us | 0.67 us | -0.13 % | 3.7861 mA |
| fast | 125 C | 0.15 us | 0.67 us | -0.03 % | 3.5495 mA |

Every case settles within 1 % by 0.33 us, well inside the sequencer's 2.05 us, and slow at -40 C is faster than before (0.68 us). The current with the drain at 0.35 V is about 7 % above the DC table above (3.19 against 2.97 mA at tt and 27 C), because the longer devices copy the reference with less error from the lower drain voltage. At the oscillator's own drain level, near 1.05 V, the tank current on code 8 at tt is 3.450 mA against 3.451 mA before (`signoff sim signoff/tomvara.toml vco --corner tt`, extracted tank, on commit 08609b2 and on the cells of commit 2e302a7).
