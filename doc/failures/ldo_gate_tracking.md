# Regulator: DC rejection held by the amplifier

Seen: the first cut drove the pass device's gate straight from a five-transistor OTA (NMOS pair, PMOS mirror) with a series RC to vdd for the lag. The block deck at tt gave 56 dB of loop gain at 1 kHz but only 38.7 dB of rejection from DC to 1 MHz. The second cut, with the pass device mirrored from a diode and a symmetrical OTA on regular PMOS loads, lost its loop gain at ss, 1.71 V and -40 C: the loads took 1.33 V of Vsg, the pair had 27 mV across it, and the loop gain fell to 45 dB with 21 dB of DC rejection.

Cause: the five-transistor OTA's output moves with vdd by about half, set by its two output resistances, so vdd reached the pass device's Vgs directly and the rejection was the input device's gm ro times the feedback ratio, whatever the loop gain. In the second cut the regular PMOS threshold at ss and -40 C left the pair no headroom below a 1.2 V input.

Fix: the pass device mirrors a diode on its own gate, so the gate follows vdd through 1/gm, and an NMOS driver referred to vss sets the diode's current. The symmetrical OTA's PMOS loads are LVT, which leaves the pair about 0.4 V at ss and -40 C. DC rejection in the block deck rose to about 70 dB at tt with an ideal reference (331e740).
