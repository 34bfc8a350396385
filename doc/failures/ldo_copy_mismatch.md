# Regulator: DC rejection lost at 125 C to unequal mirror copies

Seen: `ldo` at tt on the oscillator load gave 69 dB of DC rejection at 27 C but 43 dB at 125 C (on 331e740). An operating point at 1.80 and 1.81 V showed the turn mirror's node moving 79 mV per volt of vdd while the driver's gate, the OTA's output, had to move the other way by far more than the tail current's own change needed.

Cause: the NMOS turn diode sat at 1.16 V and the driver's gate at 0.78 V, so the two PMOS copies of the OTA ran at Vds of 0.65 and 1.03 V. Their output resistances differed, and a move of vdd changed one copy's current more than the other, an offset of about 6 mV per volt at the input.

Fix: the turn mirror was widened to 40 um at L 4, so its Vgs is close to the driver's at full load and both copies see one Vds. DC rejection at 125 C rose to 80 dB with the ideal reference (79346d8), and is now set by the bandgap's line sensitivity.
