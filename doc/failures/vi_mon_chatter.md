# vi monitor: lo chatters at its trip

Seen: the `loop` bench failed at `tt_1v71_hot` (tt, 1.71 V, 125 C) in the monitor's characterisation ("high_set: 2 edges of its flag, expected one", crossings record of the loop's last six corners, ed13a2e cells). With the characterisation's 5 ns step, lo set at vi 0.473 V on the falling ramp, cleared 40 ns later, and hi set at 0.444 V. With a 1 ns step hi was clean but lo toggled five times within 9 ns at its trip and three times at its release. A DC sweep of vi gave one clean change.

Cause: lo's hysteresis switch kicks tap_low the wrong way. XMhyst_low is a PMOS driven by lo_b at the top of the divider string. As lo sets, lo_b falls 1.7 V and the switch's gate capacitance pulls tap_high and the hysteresis node down 20 to 117 mV within 1 to 2 ns; tap_low follows through XRmiddle and drops about 7 mV, while the slow ramp gives the comparator only about 0.3 mV of overdrive. The comparator turns back, lo clears, lo_b rises and kicks the other way, and so on until the 14 mV of hysteresis arrives through the string's RC. The release does the same. hi does not chatter, because hi_b's kick moves tap_high the way hi's hysteresis does. Node by node at a 0.2 ns step with reltol 1e-4 (tt_1v71_hot), low_stage decides at 851 ns, lo_b is at 0.60 V and tap_low 6.8 mV down at 852.5 ns, and low_stage turns back at 853 ns; pbias and ib_mon move under 3 mV and only after the taps, and vi stays on its ramp within 0.03 mV. With the switch replaced by an ideal one of the same resistance, lo gives one clean edge at the same trip. The chatter is physical: it stays at a 0.2 ns step with tight tolerances and with gear integration, and at a 1 ns step 17 of the 19 corners (tt, slow, fast, the crossings and the vertices) show it; only ss, 1.71 V, -40 C is clean.

The 5 ns step hides the kick at every other corner. At `tt_1v71_hot` one step took lo_b from 1.59 to -0.46 V and Newton landed on a false root of the kit's xhigh_po model (tap_high at -607 V, then -2511 V, where the model's body resistance turns negative), and hi's set at 0.444 V happened on that branch. The characterisation reads only vi, hi and lo, so it named the flag and not the node.

Fix (commit f7181e3): each flag gets its own 10 kOhm in the string, and lo's switch becomes an NMOS gated by lo beside tap_low (w 2, l 0.15; 0.45 to 1.1 kOhm over the corners), so that each switch's gate edge moves its own tap the way its hysteresis does. XRmiddle goes from 150 to 140 kOhm (l 44.43) so the string stays 360 kOhm, and the DC taps stay at 260/360 and 100/360 of vdd open. On copies of the cell the monitor deck gave one clean edge each way at all 19 corners at 1 and 5 ns, and at 0.2 ns with tight tolerances at tt, slow, fast and `tt_1v71_hot`. The trip levels, which the model bench reads, moved 0.4 mV at most; release_low rose up to 2.5 mV at the cold corners, where the NMOS switch is stronger than the old PMOS.

The characterisation now also writes both taps and refuses a run that takes one outside -0.3 V to vdd + 1.2 V, naming the node and the time (commit 711314b), so a false root is no longer read as a flag's edge.
