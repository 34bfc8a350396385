# Correction signs read against vss once Cint hung from vosc

## Failure
The first `make crossings` with the tank on vosc (on 174c89f) gave `cycles_correction` 1 at six of the 16 points (fast_hot, ff_1v71_hot, ff_1v89_hot, slow_cold, slow_rc_low, ss_1v71_cold), each with no miscount and the lock rows met. At tt, slow and fast the same bench gave 0.

## Cause
The cycles bench reads each cycle's correction sign from the change of vi over that cycle, a charge of about a tenth of a millivolt. Cint now hangs from vosc, which the regulator holds while the tank, the dividers and the pumps draw from it, so vosc's own movement reaches vi through Cint. Read against vss, one cycle's vosc step outweighed its charge.

## Fix
The bench saves `vosc` and reads the charge across Cint, vi less vosc. On the same commit with that change the bench gave `sign_errors` 0 at ss_1v71_cold, fast_hot and slow_cold (`TOMVARA_CORNER=X python3 benches/cycles.py`). The correction of vi at the end of the warm-up still reads vi against vss, since it sets vi's level and not a cycle's charge.
