# Test inputs

The `wrdata_*.dat` files are ngspice wrdata tables (a time column before each vector) written by `make_cases.py` in this folder, which is their generator. Run `python3 tests/cases/make_cases.py` to write them again. Each bad file carries one fault: a file cut mid-line, a short line, a non-numeric field, a NaN, no data, a header naming only one vector, and time columns that disagree.

The `logic_ss.json` and `logic_ff.json` files are model parameters of the slow and fast corners for the logic's cocotb bench, written by `make_logic_corners.py` in this folder from the model's typical parameters and the recorded corner figures of the VCO and the prescaler. Run `python3 tests/cases/make_logic_corners.py` to write them again.

The `pfd_sweep_*.log` files are the measure lines of one ngspice log of the PFD bench (`cqc.benches.pfd` at tt), copied from that log. The good file is that log's excerpt, the missing file drops the lines of cycle 4, and the failed file replaces cycle 6's end with a failed measure and the errors that follow it in ngspice.

The files in `flow/` are excerpts of the OpenROAD flow's reports and detailed-routing log, cut from a development run of `flow/run.sh` and trimmed to the lines that the flow bench reads. The good ones are `route_good.log` with its empty `route_good_drc.rpt`, `route_one_left.log` with the one violation that its DRC report lists, `finish_slow_good.rpt`, `power_good.rpt` and `cells_good.rpt`. Each other file carries one fault: routing that never completed, a garbled violation count, a missing hold line, a garbled slack, a slack of 1e+30 (nothing timed), no path reports, a missing corner, a garbled power total and a garbled area.

The `standby_*.txt` files are operating points in the form of ngspice's `print all` (node voltages and source currents, one `name = value` a line), written by `make_standby_cases.py` in this folder from a few nodes of the standby bench's deck at tt. Run `python3 tests/cases/make_standby_cases.py` to write them again. In the good file the current of the ground return vvss closes the supply balance, so that vdd's current equals what the other sources, vss and the 100 GOhm shunts carry. Each other file carries one fault: a node at 1.25 V with vdd at 1.2 V (balance kept), a vdd current that nothing returns, a non-numeric field, and no vvss current.
