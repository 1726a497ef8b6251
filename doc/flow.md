# Trim register flow

The trim register (`rtl/reelf_trim.sv`) holds the cutoff code and the range for the filter's
code and rng pins. It is six flip-flops with a load multiplexer in front of each, and we take it
through the stock OpenROAD flow of the PDK's sky130hd platform to a routed and filled layout on a
fixed 60 x 60 um die. `flow/config.mk` and `flow/constraint.sdc` configure the flow, and
`flow/run.tcl` runs it, reads its checks and times the routed design again with OpenSTA.

The sign-off runs the script as the command bench `flow`, with no corners, because the script
times its own slow and fast corners. It can also be run by hand, with a scratch folder for the
flow's work:

    SIGNOFF_DIR=/tmp/flow tclsh flow/run.tcl

Everything the flow writes (results, logs, reports, the GDS) goes under `$SIGNOFF_DIR/orfs`, and
nothing lands in the source tree. The script exits non-zero when the flow fails, when a report or
metric it needs is missing, or when a line it parses is not as expected.

## Constraints

| Item | Setting |
|---|---|
| clk | 20 ns, 0.2 ns setup and 0.05 ns hold uncertainty |
| load, code_in, rng_in | input delay 4 ns (20 % of the period), driven by sky130_fd_sc_hd__buf_2 |
| code, rng | output delay 4 ns, 20 fF load |
| rst_n | asynchronous: at most 10 ns to every register, no removal check |
| Derate | 0.95 early, 1.05 late, on cells and nets at every corner |

The reset is asynchronous to clk, so it gets no hold relation to the clock. Its release is held to
half a period with the clock latency ignored. The register has no reset synchronizer of its own,
so the release must come from logic clocked by clk.

## Corners

The flow takes four corners, one for each Liberty file, and both its repair and its reports cover
all four. A slow and a fast corner with one file each would not do, because neither slow file is
slowest for every cell. The clock-to-Q of dfrtp_1 is slower cold (0.594 against 0.572 ns) while
mux2_1 is slower hot (0.163 against 0.154 ns).

| Group | Corner | Liberty file |
|---|---|---|
| slow | ss_n40c | sky130_fd_sc_hd__ss_n40C_1v60.lib |
| slow | ss_100c | sky130_fd_sc_hd__ss_100C_1v60.lib |
| fast | ff_n40c | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| fast | ff_100c | sky130_fd_sc_hd__ff_100C_1v95.lib |

The PDK has no Liberty file at 1.98 V. We use 1.95 V, the nearest below the filter's 1.98 V, and
1.60 V, the nearest to its 1.62 V. The platform's extraction rules have a single RC corner, so
every corner reads the same parasitics.

After the flow, OpenSTA loads the routed netlist and its parasitics with one Liberty file at a
time, reads the same constraints and reports the worst setup and hold slack. A group's figure is
the worse of its two corners. Each OpenSTA run must also pass `check_setup`, annotate every driver
that has a load, and show no slew, capacitance or fanout violation.

## Results

Every figure below comes from one run of the bench, `signoff sim signoff/reelf.toml flow --corner
tt`. The flow's own figures are its final report over all four corners at once, and they agree
with the corner-by-corner OpenSTA figures within 4 ps.

| Figure | Value | Limit | Source |
|---|---|---|---|
| violations | 0 | at most 0 | routing DRC, antenna check, final design checks, OpenSTA |
| setup_slack_slow_ns | 9.884 | at least 0 | OpenSTA, ss_n40c |
| hold_slack_slow_ns | 0.934 | at least 0 | OpenSTA, ss_100c |
| setup_slack_fast_ns | 9.958 | at least 0 | OpenSTA, ff_n40c |
| hold_slack_fast_ns | 0.256 | at least 0 | OpenSTA, ff_n40c |
| setup_slack_ss_100c_ns | 9.938 | | OpenSTA |
| hold_slack_ss_n40c_ns | 0.941 | | OpenSTA |
| setup_slack_ff_100c_ns | 9.962 | | OpenSTA |
| hold_slack_ff_100c_ns | 0.276 | | OpenSTA |
| flow_setup_slack_ns | 9.883 | | flow's final report |
| flow_hold_slack_ns | 0.253 | | flow's final report |
| cells | 30 | | routed netlist, without taps and fillers |
| drc_errors, antenna_nets, antenna_pins | 0, 0, 0 | | detailed routing |

The setup figures are set by the reset bound (rst_n to the SET_B pin of code[4]). The worst path
from clk is an output at 13.6 ns of slack at ss_n40c. Hold is tightest in a register's own loop
through its load multiplexer (code[3]) at ff_n40c, which the flow met without a hold buffer.

The run took 96 s of wall time and 98 s of CPU time, on one thread (`NUM_CORES=1`, and OpenSTA
with `-threads 1`), so it can run beside the other benches.

The bench does not run `make lvs`, which fails as installed, nor the platform's KLayout DRC
(`make drc`), whose deck asks for four threads. `make drc` run once by hand on the same
configuration found no marker in 6 s.
