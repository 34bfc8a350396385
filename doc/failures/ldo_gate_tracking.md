# Regulator: DC rejection held to the input device's gain

Seen: the first cut drove the pass device's gate straight from a five-transistor OTA (NMOS pair, PMOS mirror) with a series RC to vdd for the lag. The block deck at tt gave 56 dB of loop gain at 1 kHz but only 38.7 dB of rejection from DC to 1 MHz. At ss, 1.71 V and -40 C the regular PMOS mirror took 1.33 V of Vsg, the pair sat 30 mV above triode, and the loop gain fell to 45 dB with 21 dB of DC rejection.

Cause: the OTA's output moves with vdd by about half, set by the two output resistances, so vdd reaches the pass device's Vgs directly. The rejection is then the input device's gm ro times the feedback ratio, whatever the loop gain. The gate also had to swing to 0.5 V at ss and -40 C, below what the pair's drain allowed.

Fix: the pass device mirrors a diode on its own gate, so the gate follows vdd through 1/gm, and an NMOS driver referred to vss sets the diode's current. A symmetrical OTA with LVT PMOS loads drives the driver's gate, which sits at its own Vgs at every corner. DC rejection in the block deck rose to 70 dB at tt with an ideal reference (cells/ldo.spice on 331e740).
