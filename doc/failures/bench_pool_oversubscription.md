# Bench pools beside the sign-off's own runs

Seen: in the CI runs on 70870ed and b1ad1fe (8 CPUs) every bench cost two to three times its CPU time alone. `pump` at tt took 380 CPU-s in CI and 108 s alone on the same code, `model` 2211 to 2311 CPU-s a corner against 649 s alone on seven CPUs, `vco` 656 against 197. The run on b1ad1fe took 118 minutes, two under CI's stop.

Cause: signoff runs as many bench runs at once as the process has CPUs and grants each command bench one core (`OMP_NUM_THREADS=1`). The benches sized their own ngspice pools from every usable CPU, so each `model` run, at three corners and again under the short-resistor fault, started eight ngspice runs beside signoff's eight. With three runs or more on each CPU a run pays for every switch. Twenty-four runs of one pump search deck at once on 8 CPUs took 12.8 CPU-s each, against 8.3 s for one alone and 8.3 to 9.3 s for eight at once.

Fix: `spice.workers()` takes the smaller of the usable CPUs and `OMP_NUM_THREADS`, so a bench under signoff runs its ngspice runs one after another (fd6f59a). In the IP's sign-off on that commit, with nothing else on the machine, `model` took 831 to 851 CPU-s a corner, `pump` 128 to 189 s a run and `vco` 244 to 278 s (CI cost note, section Pools under the sign-off).
