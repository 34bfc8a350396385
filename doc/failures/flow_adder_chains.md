# Logic flow: ripple adders at the slow corner

The first routed run of the control logic missed setup at the slow corner by 8.75 ns. The platform's adder map (`cells_adders_hd.v`) builds every adder from `fa` and `ha` cells as ripple chains. The worst path runs from the second Gray flop through the Gray-to-binary decode, `count - previous`, the clip to 7, the running difference and its extremes to `slipped` and back into `lowest` in `lock_detector`, about 25 ns at ss_100C_1v60 with the derate. Timing repair after global routing could not move it.

With `ADDER_MAP_FILE` empty, ABC builds the adders from gates under its speed script. The synthesised netlist then misses the slow corner by 0.73 ns before any buffering, against 12.9 ns with the map, and the routed block meets setup with 0.30 ns to spare. The RTL is unchanged. A pipeline stage after the Gray decode was not tried, because it would move the detector's decisions by one cycle against the Python twins.

Two other settings were tried and dropped:
- 30 % utilisation and a placement density of 0.5 left -0.44 ns after the repair at global routing, against -0.22 ns at 40 %.
- `synth -nofsm`, to keep the band search's state encoding for the power annotation, left the synthesised netlist 2.56 ns short at the slow corner instead of 0.73 ns.
