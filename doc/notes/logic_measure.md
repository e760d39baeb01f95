# Supply bench measurements

The figures of the supply bench are measured from the ngspice raw file by `gwabs/measure.py`, which reads the file with `gwabs/raw.py`. The bench's post step runs `python3 -m gwabs.measure supply` in the project root. It reads `$SIGNOFF_DIR/supply.raw` and the deck that ngspice ran, `$SIGNOFF_DIR/run.sp`, together with the files that deck includes.

## 1. Figures

Each figure is printed as one `name = number` line in the order of the following table.

| Figure      | Unit | Definition                                                              |
|-------------|------|-------------------------------------------------------------------------|
| t_rise_us   | us   | EN rising through VDD/2 to VOUT first rising through 4.9 V              |
| vout_mean_v | V    | time-weighted mean of VOUT from enable + 2.5 us to enable + 3.5 us      |
| ripple_mv   | mV   | VOUT maximum minus minimum in the same window                           |
| stress_v    | V    | largest abs(Vgs), abs(Vgd), abs(Vgb) or abs(Vds) of any g5v0d10v5 device over the run |
| exit_dv_v   | V    | abs(VOUT - VDD) at disable + 2 us                                       |
| iavg_ua     | uA   | time-weighted mean VDD supply current in the regulation window, positive when drawn |
| vout_peak_v | V    | maximum of VOUT over the run                                            |
| junction_fwd_v | V | largest V(b) - V(d) or V(b) - V(s) of any nfet_g5v0d10v5 whose body is not ground, over the run |

Enable is the measured EN crossing, which must fall within 0.1 us of `--enable` (0.2 us by default). Disable is taken as the nominal `--disable` time (3.8 us by default), because the run ends exactly 2 us later. The EN falling edge must still be found within 0.1 us of it. Crossings are interpolated linearly between samples, and window ends are interpolated in the same way.

The vectors used are `v(vout)`, `v(vdd)`, `v(en)`, `i(vsupply)` and the terminal nodes of every g5v0d10v5 device. ngspice counts source current into the positive terminal, so the drawn current is the negative of `i(vsupply)`.

## 2. Failures

A figure that cannot be measured is not printed. The reason goes to stderr and the command exits with status 1. This covers a missing or truncated raw file, a missing vector, an edge that is never crossed, a window outside the run, and a NaN result. For `stress_v`, a device terminal without a saved vector fails with the device and terminal named, for example `xtop.xstage1.xm1: gate node xtop.na has no saved vector v(xtop.na)`.

## 3. Device stress

The deck is read from its top-level X instances down through every subcircuit. Nodes inside a subcircuit are named as ngspice names them (`xtop.xcore.na`), ports take the parent's net, `.global` nodes keep their name, and `0` and `gnd` are ground. Includes are looked up beside the including file first and then in the project root. Kit devices (`sky130_fd_pr__*`) are leaves, and an instance of any other undefined subcircuit is an error.

The save list for the supply bench is written by `make`, as

```
python3 -m gwabs.measure saves build/benches/supply_top.sp --drawn build/extracted/pump_core.spice
```

where `supply_top.sp` is the bench without its include of the save list. It prints one `.save v(node)` line for every non-ground g5v0d10v5 terminal node. Each `--drawn` file is a netlist that signoff extracts from a drawn block and simulates in its place (`signoff extract signoff/pump_core.toml pump_core`). Its subcircuits replace the deck's own, so the saved names are those of the extracted core (`xgwabs.xcore.xstage1_a`), and a drawn file that defines a subcircuit the deck does not use, or none at all, fails. An include that cannot be found fails too. A deck with `.save` lines saves only what they name, so the bench must also save `v(vout)`, `v(vdd)`, `v(en)` and `i(vsupply)`.

## 4. Junction record

The 5 V NMOS of a pump stage sit in a p-well on the stage's VIN inside a deep n-well on its VOUT. When a pump node falls below VIN, the n+ drain of the precharge NMOS is forward-biased into that p-well, and with the deep n-well it forms a vertical NPN. `junction_fwd_v` records the largest such forward bias. The devices come from the same netlist walk as the stress figure, so it follows whatever netlist the run simulated. The command also writes to stderr the worst device, with the terminal and the time, and the worst value for each body node. A body or terminal node without a saved vector fails as for the stress figure, as does a netlist with no such device. A negative value means every junction stayed reverse-biased.

## 5. Raw files

`gwabs.raw.read_raw` returns the transient plot as a dictionary of numpy arrays keyed by lower-case vector name, `time` included. Binary and ascii files with real data are read. A missing file, a file shorter than its header promises, a header line that cannot be parsed, a point count that disagrees with the data, complex data, a non-monotonic time vector and a file without a transient plot all raise.

`tests/cases/rc_step.raw` and `rc_step_ascii.raw` were written by ngspice 45 from `tests/cases/rc_step.sp` and are read by the tests. The other test files are written by the tests with `gwabs.raw.write_raw`.
