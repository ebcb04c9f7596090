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

## Pins and blocks

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | core supply, 1.08 to 1.32 V |
| VSS | ground | ground and p-substrate |
| CLK | input | 50 MHz clock, 0 to VDD, must run while EN is high |
| EN | input | high runs the pump through the soft start; low stops it at once and parks every driver low |
| RNG | input | high runs both slices (100 uA); low runs slice 0 and holds slice 1 in the P1 state (20 uA) |
| OUT | output | 3VDD rail, at least 2.8 V |

EN must stay low until VDD is inside its range. EN and RNG are asynchronous to CLK.

| Block | File | Ports |
|---|---|---|
| ledrail_ctrl | `rtl/ledrail_ctrl.sv` | clk en rng run0 run1 |
| phasegen | `spice/phasegen.sp` | CLK RUN0 RUN1 DONE P1_0 P2_0 P1_1 P2_1 VDD VSS |
| softstart | `spice/softstart.sp` | RUN0 VDRV DONE VDD VSS |
| driver | `spice/driver.sp` | IN OUT VDRV VSS |
| doubler | `spice/doubler.sp` | A B V2 VDD VSS |
| tripler | `spice/tripler.sp` | C D OUT V2 VSS |
| core | `spice/core.sp` | P1_0 P2_0 P1_1 P2_1 OUT V2 VDRV VSS |
| bleeder | `spice/bleeder.sp` | OUT V2 VDD VSS |
| ledrail | `spice/ledrail.sp` | CLK EN RNG OUT VDD VSS |

The soft start reports DONE once its ramp has finished. Until then slice 1 keeps switching
whatever RNG says, so it never enters its hold with a node on the wrong rail. The top level
carries a 22 pF V2 reservoir, a 40 pF output capacitor and a 20 pF VDRV reservoir, and one
small wire resistance in each supply and rail branch, which the testbenches use to split the
supply current by block.

## Results

The figures come from the CI sign-off run of 2026-12-24 (`signoff run signoff/ledrail.toml`
in a fresh clone at commit 3f96648, 1235 s of wall time on 8 cores), schematic netlists with
estimated wire loads and MIM bottom plates. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, res wcs, cap bcs) and fast (ff, 1.32 V, 125 C, res bcs, cap wcs). A row marked at
1.08 V runs each corner at VDD 1.08 V.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| vout_typ, output at 100 uA, high range | at least 2.8 V | 3.412 V | | | met |
| vout_hi, output at 100 uA, high range, 1.08 V | at least 2.8 V | 3.045 V | 3.023 V | 3.061 V | met |
| vout_lo, output at 20 uA, low range, 1.08 V | at least 2.8 V | 3.129 V | 3.114 V | 3.136 V | met |
| stress, worst \|Vgs\|, \|Vgd\|, \|Vds\| over VDD | at most 1.1 | 1.332 | 1.421 | 1.235 | pending |
| ripple_hi, 100 uA | at most 40 mV | 13.9 mV | 13.8 mV | 14.4 mV | met |
| ripple_lo, 20 uA | at most 40 mV | 5.7 mV | 5.8 mV | 6.0 mV | met |
| ripple_mismatch, 8 fixed-seed samples | at most 40 mV | 13.8 to 14.4 mV | | | met |
| rise, zero to 90% under 100 uA | at most 3 us | 1.35 us | 2.31 us | 0.79 us | met |
| efficiency at 100 uA | at least 60% | 63.5% | | | met |
| power, supply at 100 uA | at most 1.0 mW | 0.538 mW | | | met |
| efficiency_stretch | at least 70% | 63.5% | | | stretch, missed |
| ripple_stretch | at most 20 mV | 13.9 mV | | | stretch, met |
| model, against the transistors | at most 3% | | | | pending, not built |
| ctrl_bench, ctrl_reset | 0 | | | | pending, not built |
| ctrl_setup, ctrl_hold, ctrl_route | slack 0 ns or more, 0 violations | | | | pending, not built |

At tt and 100 uA the hi bench of the same run splits the 448 uA drawn from VDD as drivers and
soft start 331 uA, doubler refill 101 uA and phase generator with control 17 uA, while the
bleeder returns 1 uA. The reverse charge through the cells' rails is 807 fC per edge. The stress
figure comes from the control's flip-flops (sg13g2_dfrbpq_1) at an EN fall with CLK low, at
every corner: 1.33, 1.42 and 1.24 VDD at tt, slow and fast. In the same stress runs the phase
generator reaches 1.21, 1.25 and 1.16 VDD, the drivers 1.05, 1.08 and 1.03, the tripler 1.04,
1.03 and 1.03, and the doubler 1.10, 1.06 and 1.06, its worst after a 200 ns EN pulse at no
load (these per-block figures were read from the run's raw files with the stress monitor,
grouped by instance). `signoff/pending` and `doc/design_review.rst` give the causes.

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
| `make stress-nets` | writes the list of every device net that the stress deck saves (`build/stress/nets.save`) |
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
