# make lock on a fresh clone

Seen: `make lock` on a fresh clone of 72acc06 stopped at once with "vco_tank is drawn but build/extracted/vco_tank.spice is missing". A bench run alone simulates the drawn tank's extraction from build/, which is never committed, and only `make check` and `make crossings` extracted the tank first.

Cause: the extraction was a phony target (`extract`) that another target had to call by name.

Fix: the GDS and the extraction are file targets (`build/gds/vco_tank.gds`, `build/extracted/vco_tank.spice`), made again when the layout script, the tank's schematic or `signoff/tank.toml` is newer. Every target that runs a bench alone (`lock`, `power`, `gmid`, `lsweep`, `crossings` and the model parameters that `ramp` reads) or holds the tank (the `vco_tank` and `varactor` decks) depends on the extraction. `tests/test_make.py` runs `make -n` on a copy of the committed sources. On a fresh clone of c964ee9, `make lock` drew and extracted the tank and ran the loop at tt in 5 min 23 s on one CPU (hold_error 10.49 ps, model_error 13.51 %).
