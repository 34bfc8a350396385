# Model event buffer under a slipping ramp

Seen: in the CI run on commit a5c3228, the planted short filter resistor (`tests/faults/lf_prop_short_resistor.patch`) was not caught. Under it the model bench at tt stopped with "more than 262144 events in one run" during a 10 C/ms ramp, because the loop slipped on nearly every cycle for 2 million cycles, and a crashed run is no catch.

Cause: `model.Loop.run` kept a fixed buffer of 2^18 events, sized for a locked ramp, and refused a run that filled it.

Fix: the buffer holds two events a cycle plus one spare row, the most `advance` can write (one slip and one monitor event a cycle), so a slipping ramp is counted whole. `tests/test_model.py` runs an open loop seven codes off through about 350000 slips. In the CI run on commit 56ed802 the fault moved `bandwidth_low` to 0.72 MHz at tt and 0.63 MHz at slow and was caught.
