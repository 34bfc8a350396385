# Logic flow

The control logic (`tomvara_ctrl`, see the control logic notes) is placed and routed on sky130hd by the stock OpenROAD-flow-scripts. `flow/run.sh` calls the flow's own Makefile with our `flow/config.mk` and `flow/constraint.sdc`, and puts every output under the folder it is given (`make flow` uses `build/flow`). The flow reads `rtl/*.sv` through yosys's built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`).

Bench `flow` (`benches/flow.py`) runs the same script in its run folder, then judges the routed database in its own OpenROAD sessions with one Liberty corner loaded at a time. It prints `route_violations`, `setup_slack_ns`, `hold_slack_ns`, `power_mw`, `cells`, `area_um2` and `cell_area_um2`, and exits non-zero when the flow fails or any figure can't be read.

## Constraints

| Item | Value | Reason |
|---|---|---|
| `ref_half` | 15.6 ns | the fastest reference (128.125 MHz) halved |
| `fb_half` | 14.4 ns | the oscillator over 64 at the top of the bank (4.41 GHz), reached during the band search |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | reference jitter and margin |
| Derate | 0.95 early, 1.05 late | on cells and nets, at both corners |
| Register bus inputs | 4.68 ns max, 0 min | 30 % of the period |
| Outputs | 4.68 ns max, 0 min | 30 % of the period |
| Drivers and loads | `sky130_fd_sc_hd__buf_4`, 10 fF | |
| `rst_n`, `vi_hi`, `vi_lo`, `duty_hi` | 15.6 ns max delay, no hold check | enter through two-flop synchronisers |
| Gray count, `fb_half` to `ref_half` | 14.4 ns max delay without clock latency, no hold check | one bit moves per count, so the skew must stay under one `fb_half` period |

The port delays count from the mean clock arrival at the registers, through `at_mean_arrival` from the helper that comes with signoff (`sdc.tcl` beside its install). Before the tree that is the ideal clock, so timing repair at clock tree synthesis is skipped (`SKIP_CTS_REPAIR_TIMING = 1`) and runs in `flow/post_cts.tcl` after the SDC is read again with `::clock_tree_built` set. The Gray bus is the only path from `fb_half` into `ref_half`. Its top bit is the binary count's top bit, and synthesis merges the two registers. Nothing runs from `ref_half` into `fb_half`.

## Corners

| Role | Liberty | Used for |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | repair (`CORNERS = slow fast`), setup and hold |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | repair, setup and hold |
| typical | `sky130_fd_sc_hd__tt_025C_1v80` | synthesis and power |

The kit's hd Liberty stops at 100 C. Parasitics are the flow's OpenRCX extraction with the platform's one rule set (`6_final.spef`), used at both corners.

## Flow settings

- `ADDER_MAP_FILE` is empty, so ABC builds the adders. With the platform's ripple full adders the lock detector's difference path missed the slow corner by 8.75 ns (failure note on the logic flow's ripple adders).
- `CORE_UTILIZATION = 40`, `PLACE_DENSITY = 0.60`, `SETUP_SLACK_MARGIN` and `HOLD_SLACK_MARGIN` of 0.1 ns.
- `sky130_fd_sc_hd__conb_1` gets one site of padding on each side before every legalisation (`flow/padding.tcl` before detailed placement, clock tree synthesis and global routing), because a tie cell beside some cells breaks npc.2.
- The flow runs on one thread under `make flow` and on two in the bench (`FLOW_THREADS`).

## Results

Run: `signoff sim signoff/tomvara.toml flow` on commit `e08f065`, the flow on one thread. The CI run on e513d6e, with the flow on two threads, printed the same slack, violations and power.

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| Setup slack | 0.297 ns | 9.411 ns | 0.2969 ns |
| Hold slack | 0.286 ns | 0.112 ns | 0.1119 ns |
| Routing and antenna violations | | | 0 |
| Standard cells (fill, decap and taps left out) | | | 3072 |
| Cell area | | | 28022 um² |
| Block area | | | 60268 um² |
| Power at typical, 62.5 MHz | | | 2.17 mW |

The worst setup path at slow runs from the second Gray flop through the Gray decode, the running difference and `slipped` to `window_start` in the lock detector, which reloads on a loss of lock. The worst hold is the reset removal of the search registers at fast. With the 20.93 mW of the analog blocks the IP takes 23.10 mW, against the specification's 40 mW.

The flow takes 986 s on one thread, 956 s of it in the Makefile's stages, most of them in global routing (237 s, of which 107 s pin access) and detailed routing (663 s). The bench takes 1002 s in all. The same flow on two threads (`FLOW_THREADS=2 make flow`) takes 595 s, 565 s of it in the stages, and gives the same routed database. The bench runs the flow on two threads, because signoff starts it last, when the other runs are ending and cores are free.

## Power

Power is reported by OpenSTA at typical with both clocks at 16 ns. The activity comes from logic bench case `search_tt_125` (reset, band search, lock and duty trim over 15834 `ref_half` cycles), dumped by `benches/flow/dump.sv` as a second top beside the testbench. `benches/flow.py` turns the VCD into a toggle density and a duty for every bit, and `benches/flow/sta.tcl` puts them on each input port and on each register's outputs, found by the register's RTL name or by the net it drives. OpenSTA propagates them through the gates.

Yosys re-encodes the band search's state machine, so one register (`u_band_search.state[2]`) has no RTL counterpart and keeps OpenSTA's own activity. The bench fails when more than two registers or any input is left without the bench's activity.

| Group | Power |
|---|---|
| Registers | 0.91 mW |
| Clock tree | 0.91 mW |
| Gates | 0.34 mW |
| Total | 2.17 mW |
