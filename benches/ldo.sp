Oscillator supply regulator
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY AND BIAS
* Each regulator has its own bias cell, whose other outputs run into vss. The
* enable run has its own supply, and the loop's supply and ib are sensed, so
* the quiescent current is the regulator's alone.
Vsupply vdd 0 {vdd}
Xbias vdd 0 vdd 0 0 0 0 0 0 0 0 0 ib_bias vref bias
Vsense vdd vdd_reg 0
Vsense_ib ib_bias ib 0
Vstart_supply vdd_start 0 {vdd}
Xbias_start vdd_start 0 en 0 0 0 0 0 0 0 0 0 ib_start vref_start bias

* REGULATOR AT ITS OPERATING POINT
* 405 Ohm draws 3.5 mA at 1.42 V; iprobe injects current for the loop gain.
Xreg vdd_reg 0 vdd ib vref vosc ldo
Rload vosc 0 405
Iprobe 0 vosc dc 0 ac 0

* ENABLE TRANSIENT
* en rises at 1 us for the bias cell and the regulator together, and the
* oscillator's 3.5 mA steps in at 200 us.
Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Xstart vdd_start 0 en ib_start vref_start vstart ldo
Istep vstart 0 pwl(0 0 200u 0 200.02u 3.5m)
* The dividers on vosc (filters, monitor, bank) draw 60 uA from en on, and Cint
* hangs from vosc.
Rdividers vstart 0 23.7k
Cfilters vstart 0 28p

.control
set num_threads=1

* DC
op
let vosc_v = v(vosc)
let dropout_mv = 1e3 * (v(vdd) - v(vosc))
set vosc_v = $&vosc_v
let vref_v = v(vref)
set vref_v = $&vref_v
set dropout_mv = $&dropout_mv

* PSRR
alter @vsupply[acmag] = 1
ac dec 20 1k 100meg
let psrr = -db(v(vosc))
meas ac psrr_min_db min psrr from=10k to=10meg
meas ac psrr_dc_db find psrr at=1k
set psrr_min_db = $&psrr_min_db
set psrr_dc_db = $&psrr_dc_db
alter @vsupply[acmag] = 0

* LOOP GAIN
* Middlebrook's double injection at vloop, the cell's 0 V source between vosc and
* the divider: a voltage run and a current run, combined so loading is kept.
alter @v.xreg.vloop[acmag] = 1
ac dec 20 1k 100meg
let tv = -v(vosc) / v(xreg.divider)
set voltage_run = $curplot
alter @v.xreg.vloop[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 100meg
let ti = (1 - i(v.xreg.vloop)) / i(v.xreg.vloop)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac crossover_on when gain_db=0
meas ac phase_on find phase_deg at=crossover_on
let margin_on_deg = 180 + phase_on
let crossover_on_mhz = crossover_on / 1e6
set margin_on_deg = $&margin_on_deg
set crossover_on_mhz = $&crossover_on_mhz
alter @iprobe[acmag] = 0

* OSCILLATOR OFF
* Only the divider remains on vosc.
alter rload = 1g
op
let quiescent_ua = 1e6 * (i(vsense) + i(vsense_ib))
set quiescent_ua = $&quiescent_ua
alter @v.xreg.vloop[acmag] = 1
ac dec 20 1k 100meg
let tv = -v(vosc) / v(xreg.divider)
set voltage_run = $curplot
alter @v.xreg.vloop[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 100meg
let ti = (1 - i(v.xreg.vloop)) / i(v.xreg.vloop)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac crossover_off when gain_db=0
meas ac phase_off find phase_deg at=crossover_off
let margin_off_deg = 180 + phase_off
let crossover_off_mhz = crossover_off / 1e6
set margin_off_deg = $&margin_off_deg
set crossover_off_mhz = $&crossover_off_mhz

* ENABLE AND LOAD STEP
* Settled means within 2.5 mV of the value at the end of each interval.
tran 5n 230u 0 20n
meas tran enabled_v avg v(vstart) from=196u to=199.9u
let enable_error = abs(v(vstart) - enabled_v)
meas tran enable_last when enable_error=2.5m cross=last from=1u to=199.9u
let enable_us = 1e6 * (enable_last - 1u)
meas tran reference_v avg v(vref_start) from=196u to=199.9u
let reference_error = abs(v(vref_start) - reference_v)
* the bias cell's vref within the same error referred to vref
meas tran reference_last when reference_error=2.07m cross=last from=1u to=199.9u
let reference_us = 1e6 * (reference_last - 1u)
meas tran loaded_v avg v(vstart) from=226u to=230u
let step_error = abs(v(vstart) - loaded_v)
meas tran step_last when step_error=2.5m cross=last from=200u to=230u
let step_us = 1e6 * (step_last - 200u)
meas tran step_low min v(vstart) from=200u to=230u
let undershoot_mv = 1e3 * (loaded_v - step_low)
let load_shift_mv = 1e3 * (enabled_v - loaded_v)

echo "vref_v = $vref_v"
echo "vosc_v = $vosc_v"
echo "dropout_mv = $dropout_mv"
echo "quiescent_ua = $quiescent_ua"
echo "psrr_dc_db = $psrr_dc_db"
echo "psrr_min_db = $psrr_min_db"
echo "crossover_on_mhz = $crossover_on_mhz"
echo "margin_on_deg = $margin_on_deg"
echo "crossover_off_mhz = $crossover_off_mhz"
echo "margin_off_deg = $margin_off_deg"
echo "enable_us = $&enable_us"
echo "reference_us = $&reference_us"
echo "step_us = $&step_us"
echo "undershoot_mv = $&undershoot_mv"
echo "load_shift_mv = $&load_shift_mv"
.endc
.end
