# Settling run past the sign-off's time-out at tt

Seen: in the project's CI run on bbc94cb (8 CPUs), `loop` at tt logged no time. It had not finished within the bench's 30 minutes, so `lock_typical`, `lock_corners` and `model_agreement` had no tt figure. `loop` at slow and fast finished, at about 31 CPU-minutes each.

Cause: the time-out was set from runs on a quieter machine. With every CPU busy and the benches' own worker pools beside signoff's, a run's wall time grows well past its CPU time (in the CI run on 70870ed `vco` took 1171 s of wall time for 681 CPU-s).

Fix: the bench's time-out is 45 minutes. Alone on two CPUs, `loop` at tt on 70870ed took 1066 s of wall time and 1219 CPU-s, with hold_error 10.50 ps and model_error 13.44 %. In the CI run on 70870ed all three corners finished within it.
