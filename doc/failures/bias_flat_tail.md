# Flat tail lost the band's top at tt and 125 C

## Failure
With the tail's set point moved from vdd/2 to a PTAT network from the bandgap, so that the tail held within 1 to 2 % from -40 to 125 C (commit 276e71b), the model bench on 8a2ab01 gave `search_vint_offset_v` 0.90 V at tt. The search at 128.125 MHz and 125 C read 4082 counts of 4096 on code 0 at the preset and ended in cal_fail. `int_cover_ratio` fell to 0.76, 0.69 and 0.83 at tt, slow and fast, and `ramp_unlocks` rose to 50, 58 and 53.

## Cause
The oscillator's frequency follows its tail current through the amplitude. The earlier tail fell 8 % from -40 to 125 C with the res_high_po coefficient, which lifted the band at 125 C and took up part of the varactors' drift. Holding the tail flat gave back about 4 % of current at 125 C, enough to put code 0 under 4.1 GHz at the preset at tt.

## Fix
The tail's amplifier now holds `vref` itself across a 57 kOhm res_high_po, so the tail keeps the resistor's 8 % fall while following neither the supply nor the constant-gm core (commit c04adc6). The model bench then gives 0.041 V at tt, `int_cover_ratio` 0.91, 0.76 and 1.07 and `ramp_unlocks` 15, 35 and 9. A flat or rising tail waits until the tank is re-centred on `vosc`.
