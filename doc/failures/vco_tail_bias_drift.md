# Tail current following the constant-gm bias

The tail's reference was a 40-finger copy of the constant-gm core's PMOS. That current goes as 1/(mu R^2), so it rose 74 % from -40 to 125 C at tt and 79 % at fast. The LC tank's frequency follows its tail current through the amplitude and the varactors' mean capacitance. In the first loop's crossings the whole deck ran 198 MHz below the fit at a hot crossing with low passives, with 1.43 V of differential amplitude against 1.08 V at tt, and on one code the tank drifted about 280 MHz from -40 to 125 C.

## What the frequency does with the tail current

Below about 0.95 V of differential amplitude the frequency hardly moves with the current. Above it the pair goes into triode at the peaks and the frequency falls steeply. The sensitivity below is the change for 10 % more tail current on code 8 at vi = vp = mid-rail, read between two runs in which a bench source adds and then removes a tenth of the bias cell's tail reference (`TOMVARA_CORNER=X python3 -m tomvara.oscillator`, schematic, oscillator on its bias cell and loads).

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | -31.6 MHz | -24.5 MHz | -13.6 MHz |
| slow | -15.2 MHz | -7.6 MHz | +2.5 MHz |
| fast | -42.9 MHz | -35.0 MHz | -25.1 MHz |

We weighed amplitude regulation against a flat current with a one-off sweep, not kept in the repository, of the tail reference from 60 to 140 uA through a bench mirror in place of the bias cell (first tank, tt, code 8). At a constant 3.26 mA the tank drifted 136 MHz from -40 to 125 C, while at a constant amplitude of 1.0 V, interpolated from the same sweep, it drifted about 175 MHz. At a constant current the amplitude falls as the tank warms, which offsets part of the varactors' own drift, so we chose a flat tail current.

## Fix

The bias cell has a tail reference of its own. An amplifier holds vdd/2 across a `res_high_po` resistor of about 40 kOhm, and ten PMOS units copy the current into `ib_tail` (a copy of the pumps' V/R loop, with its own divider and compensation). The constant-gm core still feeds the CML stages. The resistor's coefficient of +0.5e-3/K leaves the tail about 8 % lower at 125 C than at -40 C.

We used `res_high_po` because the kit's `res_xhigh_po` body is a voltage-dependent expression, so ngspice leaves out its model card's coefficient of -2.47e-3/K. A 7.8 kOhm `res_xhigh_po` read 7815, 7820 and 7788 Ohm at -40, 27 and 125 C in an operating-point run at tt, where a 40 kOhm `res_high_po` read 39.6, 40.8 and 43.2 kOhm. A tail set by `res_xhigh_po` would look flat in simulation, and by the model card's coefficient it would rise by about half from -40 to 125 C on silicon.

The current still follows the resistor corner (15 %) and the supply (5 %), so the slow corner has the least. Its level was set by `gm_margin` at slow.

## Before and after

Code 8 at vi = vp = mid-rail, from `oscillator.survey` on the oscillator with its bias cell, first divider, filters and wire estimates (schematic). "Before" is the bias cell and `vco_tail` of commit 618669b, "after" the present ones, both with the present tank and wire estimates. Tail is the centre tap's mean current and amplitude the differential peak.

| Corner | Temperature | Tail before | Amplitude before | Frequency before | Tail after | Amplitude after | Frequency after |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 2.58 mA | 0.92 V | 4012.2 MHz | 3.56 mA | 1.10 V | 3953.5 MHz |
| tt | 27 C | 3.30 mA | 1.03 V | 3886.5 MHz | 3.46 mA | 1.05 V | 3880.1 MHz |
| tt | 125 C | 4.50 mA | 1.17 V | 3707.2 MHz | 3.26 mA | 0.98 V | 3780.3 MHz |
| slow | -40 C | 2.14 mA | 0.76 V | 3945.9 MHz | 3.06 mA | 0.99 V | 3941.1 MHz |
| slow | 27 C | 2.68 mA | 0.87 V | 3857.3 MHz | 2.97 mA | 0.93 V | 3857.2 MHz |
| slow | 125 C | 3.62 mA | 1.00 V | 3716.4 MHz | 2.82 mA | 0.85 V | 3739.3 MHz |
| fast | -40 C | 3.27 mA | 1.08 V | 4013.3 MHz | 4.23 mA | 1.23 V | 3923.5 MHz |
| fast | 27 C | 4.23 mA | 1.19 V | 3852.5 MHz | 4.13 mA | 1.17 V | 3865.3 MHz |
| fast | 125 C | 5.89 mA | 1.40 V | 3658.5 MHz | 3.89 mA | 1.10 V | 3785.7 MHz |

The drift from -40 to 125 C on code 8 went from 305 to 173 MHz at tt, from 230 to 202 MHz at slow and from 355 to 138 MHz at fast. On the first tank the same reference gave 108 MHz at tt, so most of what is left came with the doubled integral varactor. The largest amplitude is 1.23 V at fast and cold, against 1.40 V before at fast and hot. At slow the tail is lowest (2.82 mA at 125 C), and `gm_margin` there is 3.11, which leaves little for the spines' series resistance once the tank is drawn.

## Start-up and settling

The same command starts the tank from rest, with its tail at its operating point and a 0.4 fC kick on outp standing in for device noise, and bench `vco` prints the slower end code as `startup_ns` at each corner. The slowest of codes 0 and 15 reaches 90 % of its settled amplitude 2.0 to 3.6 ns after the kick at tt, 2.8 to 4.2 ns at slow and 1.4 to 2.9 ns at fast over the three temperatures. The tail current itself settles within 1 % 0.41 us after `vco_en` rises at tt, 1.08 us at slow and 0.13 us at fast, inside the sequencer's 2 us oscillator wait (same command, at each corner's own temperature).

## Noise

The tail's noise now reaches the phase along two paths: through the impulse sensitivity function, as before, and as frequency modulation through the sensitivity above. The second is not small. Integrating (K i_n / f)^2 from 2 to 100 MHz with the tt sensitivity at 27 C (71 kHz per uA of tail current) and the tail current's noise from `.noise` of the bias cell and `vco_tail` (`oscillator.tail_noise` at tt, run before the gate filter below was added, and again with the bias cell of commit 618669b) gives about 2.1 ps rms with the constant-gm reference and 1.2 ps with the new reference alone, against the specification's 1.5 ps for the whole loop. This is an estimate from simulated sensitivities and device noise, open loop above the loop's bandwidth.

We therefore filter the tail's gate. A 58 kOhm `res_xhigh_po` and a 5 pF MIM put a pole at 550 kHz between the reference diode and the tail, and a bypass shorts the resistor for the first 0.24 us after `vco_en` rises, so the tail still settles within the sequencer's wait. The bypass timer is an xhigh_po resistor on a MIM, and ngspice leaves out that resistor's temperature coefficient, so its 0.24 us will move on silicon. The sequencer's 2 us oscillator wait leaves room for that. The tail current's noise at tt falls from 0.93 to 0.41 nA/sqrt(Hz) at 1 MHz and from 0.49 to 0.064 nA/sqrt(Hz) at 10 MHz, and the estimate falls to about 0.24 ps at tt. At fast, with its larger sensitivity (-42.9 MHz at -40 C), it is about 0.46 ps. At 10 MHz what remains is the tail device's own noise. The noise budget must still carry this path at every corner. It did, and showed the estimate above low, because ngspice's `.noise` leaves the xhigh_po filter resistor silent and the estimate was integrated open loop from 2 MHz up. The filter is now at 12.5 kHz (failure notes on tail current noise and on the tail's noise filter).
