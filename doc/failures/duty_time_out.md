# Duty samples past the sign-off's time-out

Seen: in the CI run on a clean clone of 3516c2a on 8 CPUs, `duty` at fast samples 4 and 8 had not finished after the bench's 6 minutes, so `duty_trimmed_mismatch` had no figure for them. The other 25 duty runs took 164 to 270 s of wall time, with every CPU of the machine busy.

Cause: the time-out in `signoff/tomvara.toml` was set from runs on a quieter machine, and a duty sample's search takes as many decisions as its codes need, so its wall time varies between samples and with the load.

Fix: the bench's time-out is 15 minutes. No whole CI has run since, so the two samples have not been seen to finish.
