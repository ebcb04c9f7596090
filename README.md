# ledrail

ledrail is a charge pump IP for IHP SG13G2 that triples the 1.2 V core supply into a 3.3 V-class
bias rail, at least 2.8 V at 100 uA, using sg13_lv devices only. Two cross-coupled stages are
stacked: a doubler lifts VDD to an internal 2VDD rail (V2), and a tripler of the same form sits on
V2 and lifts it by one more VDD to OUT. Every flying capacitor's bottom plate swings 0 to VDD, so
no gate oxide or channel sees more than one supply in steady state. A soft start ramps the
drivers' supply after every enable. The pump runs open loop at 50 MHz, and the core is built as
two equal slices, so RNG selects one slice (low range, 20 uA) or both (high range, 100 uA).

```
 CLK --100R--> ctrl --run0,run1--> phasegen --P1_0 P2_0 P1_1 P2_1--> 8 drivers --> bottom plates (0..VDRV)
 EN  -------> ctrl        run0 --> softstart --VDRV, DONE --> phasegen
 RNG -------> ctrl

 VDD --> doubler x2 (A, B: 9 pF per slice) --> V2 (22 pF) --> core: tripler x2 (C, D: 9 pF per slice) --> OUT (40 pF)
  |                                            |                                                         |
  +------------------ 1 Mohm ----------------- V2 ----------------------- 1 Mohm -----------------------+ bleeder
```

## Results

All figures are from the schematic (no block is drawn yet). The sign-off column names the run
that made each figure.

RESULTS_TABLE

Only `SIGNOFF PASS` is a sign-off. While a row or part stands in `signoff/pending` the last line
of the sign-off run is `SIGNOFF OPEN`, and no release is cut.

## Set-up

```
make sim CORNER=tt RANGE=hi    # the whole pump at one corner
make test                      # the Python tests
```

Both work on a fresh clone. The Makefile installs the Python packages that it needs on first use
(numpy and pytest, from requirements.txt) and synthesises the control logic.

## Make targets

| Target | What it does |
|---|---|
| `make sim CORNER=slow RANGE=hi` | runs the whole pump at one corner (tt, slow or fast, from `signoff/ledrail.limits.toml`) in one range (hi at 100 uA, lo at 20 uA), and prints Vout, ripple, efficiency, supply power, the supply current by block, the device count and the CPU time |
| `make stress CORNER=tt` | runs the stress deck and prints the worst \|Vgs\|, \|Vgd\| and \|Vds\| of every device, the junction voltages and the ratio to the supply |
| `make ctrl` | synthesises `rtl/ledrail_ctrl.sv` to sg13g2 standard cells and writes `build/ctrl/ledrail_ctrl.sp` |
| `make test` | runs the Python tests |
| `make signoff` | runs `signoff run signoff/ledrail.toml` whole |
| `make check` | everything CI does: the tests and the whole sign-off run |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench, with `num_threads=1` |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv MOS, cap_cmim, rhigh and the sg13g2 standard cells |
| Yosys (with read_slang) | synthesis of the control logic |
| Python 3.11 with numpy and pytest | the measurement package `ledrail/` and its tests |
| signoff | the project's sign-off command: it runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off |

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: phasegen, softstart, driver, doubler, tripler, core, bleeder and the top ledrail |
| `rtl/` | the control logic |
| `benches/` | the ngspice testbenches (hi, lo, startup, stress) and block testbenches |
| `ledrail/` | ripple, power and stress measurements, the raw-file reader and the benches' post step |
| `scripts/` | control netlist writer, stress net list, corner look-up |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |
| `tests/` | Python tests, with their inputs in `tests/cases/` |
