# Pumps at a reference of their own

Seen: `tomvara/pumps.py` kept its own `REFERENCE = 125e6` beside the one in `tomvara/operating.py`, so a loop run at 128.125 MHz would have fitted its pumps at 125 MHz. The fits, the model bench and the logic bench also wrote 125 MHz and the ends of the reference range as literals.

Cause: each module carried its own copy of the figure.

Fix: `tomvara/operating.py` holds `REFERENCE` and the specification's range (`REFERENCE_LOW`, `REFERENCE_HIGH`), and the pumps read the reference when a deck is written (`pumps.period()`). At 125 MHz the pump deck is the same text as before. `tests/test_pump.py` sets the reference to 128.125 MHz and finds its 7.805 ns period in the deck. The plain block decks (`pfd`, `static_offset`, `pump_off`, `tspc_half`, `clk_drv`) keep their own 8 ns in SPICE, and `linear.FIRST_CUT` keeps the first cut's.
