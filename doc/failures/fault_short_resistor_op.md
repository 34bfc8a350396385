# Short-resistor fault ends on a false operating point at tt

Seen: in the CI run on 70870ed the planted fault that draws lf_prop's upper resistor at half length was not caught. At slow and fast its model run gave bw_mhz 1.30 and 0.63 MHz, under the specification's 1.4 MHz, but at tt the model stopped in its pump characterisation at 125 C: "operating point outside -0.3 to 3 V: v(xlfp.xrtop.t2) at -32.75 V, v(xlfp.xrtop.t1) at 21.51 V, v(vp) at -13.04 V". signoff counts a fault as caught only when every run of the row gives a figure.

Cause: with the patched resistor the kit's xhigh_po model has a second root, its body nodes tens of volts outside the rails. The runner's operating-point check (design review H1) refused it, as it should, and ran the deck again with gmin stepping from the start, which found the same root. The unpatched cell does not reach it at any corner of CI or the crossings.

Fix: the runner makes a third attempt with source stepping from the start (`.option noopiter gminsteps=0`), which brings every supply up from zero along the physical branch. On the CI run's own deck it gives vp at 1.20 V, about two thirds of vdd as the fault's patch intends. The model bench with the patch applied to a copy (`TOMVARA_CORNER=tt`, 1900 CPU-s) then takes the third attempt at that run and ends with bw_mhz 0.714 and 1.309, both under 1.4 MHz, so the fault is caught at all three corners. A test holds the order of the three attempts.
