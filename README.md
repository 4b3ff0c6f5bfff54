# Taylift

Taylift sizes reconfigurable cross-coupled (Pelliconi) charge pumps and proves the sizes on blocks that pass sign-off on two open PDKs, SKY130 (`sky130A`) and IHP SG13G2 (`ihp-sg13g2`). The blocks are a four-stage pump for harvester-fed sensor nodes (VDD 1.2 V, 1 MHz, 1 uA into 100 pF, stage count 1 to 4 by bypass switches) and the read path of an 8-bit poly-fuse trim array. Everything is built from source by `make` and judged by `signoff run`.

This release contains the first cell of the pump, the doubler stage `pump_stage` on SKY130, with its layout, its sign-off checks and a testbench on its extracted netlist. The whole pump, the SG13G2 blocks and the fuse read path are not built yet. Every row, cell and fault that is still open is listed in `signoff/pending`.

## Setting up

You need Python 3.11, GNU Make, Magic, Netgen, ngspice, KLayout, tcllib and the sign-off command `signoff`. The process kits are read from `$PDK_ROOT` (for example `/opt/pdk`), which must hold `sky130A` and `ihp-sg13g2`.

```
make          # build the stage from its sizes, run its testbench, print predicted and simulated output
make test     # run the tests
```

Both targets create the virtual environment `.venv` on first use and install the package `taylift` into it. `make help` lists every target. The knobs `PYTHON`, `VENV`, `RUN`, `KIT` and `CELL` can be set on the command line.

The specification names Hdl21 (`hdl21`, `sky130-hdl21`, `ihp-hdl21`) for the netlist generators and Optuna for the sizing search. Neither is part of this release, so nothing installs them. The netlist is written from the Jinja2 templates in `taylift/templates`, and the sizes are the first cut of the plan.

## Sign-off

`signoff` is the project's sign-off command and a tool that the project needs. It is run on each configuration from the root of the repository:

```
signoff run signoff/pump_sky130.toml
signoff run signoff/pump_sg13g2.toml
signoff run signoff/fuse_sky130.toml
signoff run signoff/fuse_sg13g2.toml
```

Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which is the state of every configuration in this release. The limits files `signoff/NAME.limits.toml` are copies of the locked specification and are never edited. Each configuration includes its limits file and adds the cells, the project's own rows and the fault entries.

| configuration | cells | state |
|---|---|---|
| `pump_sky130` | `pump_stage` (DRC, LVS, extraction), `charge_pump` (not laid out) | DRC, LVS and extraction pass on `pump_stage`, the `mim_spacing` fault is caught by DRC, every spec row is open |
| `pump_sg13g2` | `pump_stage`, `charge_pump` (neither drawn) | every spec row and fault is open |
| `fuse_sky130`, `fuse_sg13g2` | `fuse_array` (not drawn) | every spec row and fault is open |

`.ci/run` installs what it uses, runs `make test` and `make`, runs `signoff run` whole on the four configurations, prints the pending list and fails when a test fails or a run ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Doubler stage

The stage contains an NMOS cross-coupled pair from `in` to the internal nodes `a` and `b`, a PMOS cross-coupled pair from `a` and `b` to `out`, and two MIM capacitors of C/2 from `a` and `b` to the plate clocks. The sizes are read from `design/sky130/pump_stage.json` by the netlist generator and by the layout script.

| port | description |
|---|---|
| `in` | stage input |
| `out` | stage output |
| `phi1` | clock on the bottom plate of the capacitor at `a` |
| `phi2` | clock on the bottom plate of the capacitor at `b` |
| `vss` | substrate |

| device | kit device | size |
|---|---|---|
| NMOS pair | `nfet_01v8` in deep n-well, p-well at `in` | W/L 2 / 0.15 um |
| PMOS pair | `pfet_01v8`, n-well at `out` | W/L 2 / 0.15 um |
| each plate | `cap_mim_m3_1`, top plate on `a` or `b` | 4 units of 29.5 x 29.5 um, 7.03 pF |

The layout script `layout/sky130/pump_stage.tcl` runs Magic in batch, places the devices from Magic's `sky130` generators and paints the wiring. The deep n-well and the n-well ring around it are tied to `out`, and the PMOS pair sits in an extension of that ring. The two capacitor columns stand side by side above the switches. The cell is 64.72 um by 145.44 um.

### Stage testbench

`make` extracts the stage with `signoff extract` and simulates the extracted netlist at tt and 27 C. The input is held at VDD, the plate clocks are ideal 1 MHz sources with 3 ns edges, and the output carries 1 uA and 100 pF. Every node starts at the predicted value. The run stops when the cycle mean of `out` drifts by 0.1 mV per cycle or less, or after 300 cycles, and prints its figures in either case. The prediction is

    Vout = Vin + VDD * C / (C + Cpar) - Iload / (f * C)

where C is the MIM capacitance of both plates plus the extracted capacitance from each top plate to its own clock, and Cpar is the rest of the extracted capacitance on `a` and `b`. The two must agree within 2 %.

| figure | value |
|---|---|
| C | 14.680 pF (14.066 pF of MIM and 614 fF from top plate to own clock) |
| Cpar | 25.4 fF |
| predicted output | 2.3298 V |
| simulated output | 2.3229 V |
| miss | -0.30 % |
| ripple | 3.8 mV |
| drift | -91 uV per cycle after 24 cycles |

These figures come from `make` on the extracted netlist of this release's layout (run folder `build/runs/tran_pump_stage_extracted`). Note that Magic counts about 307 fF per plate between the top plate metal (metal 4) and the bottom plate (metal 3) over the MIM area, although the MIM's own top plate lies between them. This adds about 4 % to C in the extracted netlist, so the extracted stage is likely slightly optimistic.

## Repository

| folder | contents |
|---|---|
| `taylift/` | the sizing tool: kits, sizes, netlist, stage model, ngspice runs, comparison |
| `design/sky130/` | sizes and the generated schematic netlist |
| `layout/sky130/` | Magic layout script |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | tests, with `cases/` (the project's own inputs) and `faults/` (planted faults) |
| `doc/` | block descriptions and the design review table |
