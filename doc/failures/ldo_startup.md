# Regulator: enable settling held by the reference filter after the bandgap merge

Seen: with the bias cell's bandgap driving `vref`, the block deck at ss, 1.71 V and -40 C gave 58 us and then, with a longer bypass, 105 us from `en` to `vosc` within 2.5 mV (on the merge of the bias branch, 85ad99f). With the ideal reference it had been 1.6 us.

Cause: the bypass of the reference filter ended about 2 us, then 11 us, after `en`, while the bandgap was still rising. The filter cap then followed through 650 kOhm plus the bandgap's 84 kOhm output, a 29 us time constant. The PMOS half of the bypass also had its gate on the slow RC node, so it weakened as the timer charged.

Fix: the timer holds the bypass for 26 us (3.8 MOhm and 10 pF), past the bandgap's own settling (21 us at that point), and the PMOS path's gate comes from an extra inverter with a sharp edge. `vosc` now settles in 21.3 us, within 0.2 us of the bandgap itself (1e8d473).
