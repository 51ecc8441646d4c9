# Trim logic flow

The trim logic (`rtl/trim_sar.sv`) is taken from RTL to a routed layout with the stock OpenROAD-flow-scripts (ORFS) installed in `$FLOW_HOME` (`/opt/orfs/flow` by default). The platform is `ihp-sg13g2` with the kit's `sg13g2_stdcell` library at 1.2 V. Run it from the project's root:

    make flow                  # or: bash flow/run.sh

Every output goes to `$SIGNOFF_DIR`, or to `build/flow/trim_sar` when that is unset. Nothing is written into `$FLOW_HOME`. A run takes about a minute on two cores (`NUM_CORES = 2`), and the same inputs give the same layout (the detailed router's seed is fixed by `OR_SEED`).

## Figures

After the flow, `report.tcl` opens `6_final.odb` in a fresh OpenROAD session. It loads the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners, reads `trim_sar.sdc` and the flow's extracted `6_final.spef`, and prints three lines on stdout:

| figure | source | bar |
|---|---|---|
| `violations` | markers of the router's DRC checker rerun on the final layout, plus nets that fail `check_antennas` | 0 |
| `setup_slack_ns` | `worst_slack -max` at each corner, the lower one | ≥ 0 |
| `hold_slack_ns` | `worst_slack -min` at each corner, the lower one | ≥ 0 |

A failed step, a missing report or a line in the wrong form makes the script exit non-zero. The worst paths at each corner, the electrical checks and the parasitic annotation are written to `final_paths.rpt` beside the figures, and the flow's own log is `flow.log`.

## Constraints

The clock is 20 ns on `clk`, although the logic runs at 10 MHz. A 5 % derate (0.95 early, 1.05 late) is set in the SDC, so the flow repairs against the same numbers that are reported. No input has a fixed phase to `clk` (the synchronised controls, `dec`, the asynchronous `rst_n` and the static `code_in`), so hold and removal are not checked on them and their wire delay is bounded by one period. Every output is registered and drives a level shifter, with 4 ns of output delay.

## Settings

| setting | value | reason |
|---|---|---|
| `CORNERS` | `slow fast` | the flow then repairs hold at the fast corner too |
| `HOLD_SLACK_MARGIN` | 0.1 ns | leaves room for the step from the flow's parasitics to the final extraction |
| `DIE_AREA`, `CORE_AREA` | 141.12 × 147.42 um, core 100.8 × 102.06 um | edges on whole sites and rows; the power ring wants a core of about 100 um |
| `MAKE_TRACKS` | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 | used together with the tracks above |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | the kit's decap cells break rule M1.b |
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL is SystemVerilog |

The flow's `make lvs` fails as installed, so it is not run, and neither is KLayout's DRC deck on the GDS.
