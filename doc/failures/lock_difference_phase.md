# Four slips that the lock detector missed

The first lock detector set its fb minus ref difference to zero in the lock cycle and flagged a loss of lock at a difference of 2. In lock the `fb_half` and `ref_half` edges line up, so the synchronised count is read at its own edge and the difference can sit one count off zero from the lock cycle on. Four lost or added fb edges are two `fb_half` counts. In the logic bench, four extra fb edges after lock moved the difference from -1 to +1 and raised no flag (case `slips_extra`, after the parameter sets were regenerated).

The detector now keeps the lowest and the highest difference since lock and flags when they are 2 apart. Sampling near the edge spans one count at most, so the clean loop still holds lock, and a shift of 2 counts is flagged whatever the phase at lock. The bench runs the four slip cases with `fb_half` in both phases against `ref_half`, but which value the difference settles on in the closed loop depends on the model's static phase error, and with the present parameter sets all four cases pass with the first rule too. The directed test of the detector alone (`tests/test_logic_lock.py`) locks with the difference at -1 and then adds two counts, and a copy with the first rule fails it.
