# Start-up margin with the spine's resistance

The tank's spines carry the whole tank current from the coil's ports down to the pair, and the capacitance-only extraction holds none of their resistance. Once the spine was added as named resistors between the coil and the tank (`rspinep`, `rspinen`), the gm bench's worst ratio at slow fell to the specification's 3 on the first bank (5 um unit, 20 um of switch a unit).

| Tank | Spine a side | gm.ratio_min, slow |
|---|---|---|
| schematic, first bank, 79 fF estimate | none | 3.107 |
| schematic, first bank, 79 fF estimate | 0.10 Ohm (floorplan) | 3.006 |
| schematic, first bank, 79 fF estimate | 0.110 Ohm (first drawing) | 2.997 |
| extracted, first drawing | 0.161 Ohm (first drawing, high-resistance metal) | 2.986 |
| extracted, drawn now | 0.093 Ohm | 3.213 |
| extracted, drawn now | 0.130 Ohm (high-resistance metal) | 3.184 |

Every row is `TOMVARA_CORNER=slow python3 benches/gm.py` on the cells of that row, and the worst point is code 15 at 3.5 GHz in each. The cause is the large capacitance behind the spine. At 3.5 GHz a side holds about 2 pF, so a series resistance R adds R (omega C)^2, about 0.2 mS for 0.1 Ohm, against the coil's own 5 mS.

The fix was in the tank. The smaller closed bank of the re-centred tank loses less at code 15, and the wider drain bands cut the spine to 0.093 Ohm (tank wiring capacitance and spine resistance notes). The bench lumps the spine at its largest value over the codes, which is at code 0, so the figure at code 15 is pessimistic.
