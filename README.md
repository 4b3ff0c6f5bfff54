# Taylift

Taylift sizes reconfigurable cross-coupled (Pelliconi) charge pumps and proves the sizes on blocks that pass sign-off on two open PDKs, SKY130 (`sky130A`) and IHP SG13G2 (`ihp-sg13g2`). The blocks are a four-stage pump for harvester-fed sensor nodes (VDD 1.2 V, 1 MHz, 1 uA into 100 pF, stage count 1 to 4 by bypass switches) and the read path of an 8-bit poly-fuse trim array. Everything is built from source by `make` and judged by `signoff run`.

This release contains the sizing tool: the analytic pump model, the device data of both kits, the search that chooses the pump's sizes, the netlist generators of both kits, and the comparison of every prediction with ngspice on chains of 1 to 4 transistor-level stages at the three sign-off corners. It also contains the doubler stage `pump_stage` on SKY130, drawn from the searched sizes, with its sign-off checks and a testbench on its extracted netlist, and the whole SKY130 pump as a schematic (clock generator, count latch and decoder, clock gates and drivers, stages, bypass switches, discharge ladder and detector) with its output, start-up, idle, mode-change, held-state and clock-phase benches in `signoff run`, the overstress check on every bench's waveforms, and its characterisation at the corners and loads that sign-off leaves out. The pump's layout, the SG13G2 pump and the fuse read path are not built yet. Every row, cell and fault that is still open is listed in `signoff/pending`.

## Setting up

You need Python 3.11, GNU Make, Magic, Netgen, ngspice, KLayout, tcllib and the sign-off command `signoff`. The process kits are read from `$PDK_ROOT` (for example `/opt/pdk`), which must hold `sky130A` and `ihp-sg13g2`.

```
make          # sizes, netlists, pump decks, stage layout and stage bench, and the table of the model against ngspice
make test     # run the tests
```

Both targets create the virtual environment `.venv` on first use and install the package `taylift` with Jinja2 and Optuna into it. The netlist generators run in a second environment, `.venv-hdl21`, with `hdl21`, `sky130-hdl21` and `ihp-hdl21` 7.0.0 under Python 3.11, which `make test` and `make netlists` create. Python 3.11 is named for it because pip under Python 3.13 falls back to an older `hdl21` source release that does not build. `make help` lists every target. The knobs `PYTHON`, `VENV`, `RUN`, `KIT`, `KITS`, `CELL`, `JOBS` and `HDL21_PYTHON` can be set on the command line.

## Sizing tool

The command `taylift` has one subcommand per step. The steps that run ngspice take `--jobs` (runs at a time, one ngspice thread each) and `--run-dir` (a folder per run under it).

| command | what it does | writes |
|---|---|---|
| `taylift model` | prints every figure the model predicts, for any stage count, supply, clock, capacitance and load | nothing |
| `taylift characterise KIT` | single-device ngspice runs per sign-off corner | `design/KIT/devices.json` |
| `taylift fit-rise KIT` | start-up runs from 0 V at four switch sizes per corner, least-squares fit of the rise term | `design/KIT/rise_fit.json` |
| `taylift size KIT` | Optuna TPE search of the pump sizes against the limits file, then a start-up run at `ss_cold` on the result | `design/KIT/charge_pump.json`, `design/KIT/pump_stage.json` |
| `taylift netlist SIZES` | stage and chain netlists through Hdl21, or the Jinja2 templates when Hdl21 fails | `design/KIT/pump_stage.spice`, `design/KIT/pump_chain.spice` |
| `taylift compare` | chains of 1 to 4 stages on both kits at every sign-off corner, and a start-up run per corner, against the model | `build/compare/model_table.json`, with `--record` `design/KIT/model_miss.json` |
| `taylift stage SIZES --netlist N` | the single-stage bench | nothing |
| `taylift benchmark KIT` | times the search against one ngspice run of the `n4` length | nothing |
| `taylift netlist SIZES --write pump` | the whole SKY130 pump's schematic | `design/sky130/charge_pump.spice` |
| `taylift benches SIZES --netlist N` | the pump's sign-off decks; `--load`, `--only` and `--mode-window` write characterisation variants | `benches/sky130/*.sp` |
| `taylift stress --kit KIT --cell CELL` | the overstress check: the largest voltage between two terminals of every MOS and MIM in a run's raw files, run by signoff after each pump bench | nothing |
| `taylift compare-pump SIZES --runs DIR` | the model of the whole pump beside the figures of a sign-off run | nothing |
| `taylift characterise-pump` | runs the pump's benches at the corners and loads that sign-off leaves out, and writes their table | `doc/charge_pump_characterisation.rst` |
| `taylift states KIT RUNS` | the settled state of every precharged node at each sign-off corner, read from settled runs of `n4` and `n1` (`make states`) | `design/KIT/states/CORNER.json` |
| `taylift costs FOLDER` | the wall time, clock cycles and ngspice time points of each run of a `signoff run` folder, with each bench's sum; `--rst` prints the tables for `doc/sign-off.rst` | nothing |

Every generated file is committed with the command that wrote it in its `source` key or first line. The search runs in `make` only when one of its inputs changed: the limits file, the device data, the rise fit, the recorded misses, its settings and the model's source files, whose hash it keeps in `charge_pump.json`. The model, its device data and the search are described in `doc/sizing.rst`.

The model works as a calculator. Without `--kit` it gives the ideal-switch limit, and with a kit it takes the switches and drivers of the kit's sizes file and the device data of each sign-off corner:

```
taylift model --stages 8 --vdd 1.2 --freq 50e6 --cap 2e-12 --load 1e-6
taylift model --kit sky130 --corner ss_cold --stages 4 --cap 14e-12
```

### Chosen sizes

`taylift size sky130` and `taylift size sg13g2` (seed 1, 400 trials) chose the sizes below. Each row of the limits file is held at its worst sign-off corner with a margin of the larger of the recorded model miss and a floor (1 % on the output, 10 % on efficiency, 15 % on ripple and 7.5 % on the rise time), 5 nA on the leakage rows and 0.5 ns for mismatch on the gap. Both searches are bound by the rise time at `ss_cold`, and the gap is then set to the least that keeps every row.

| item | SKY130 | SG13G2 |
|---|---|---|
| NMOS switches, W/L | 1.4 / 0.39 um | 0.85 / 0.29 um |
| PMOS switches, W/L | 1.8 / 0.19 um | 1.0 / 0.31 um |
| MIM per plate | 7 units of 20 um | 5 units of 21.3 um |
| stage capacitance, tt | 11.37 pF | 6.84 pF |
| last driver, NMOS / PMOS | 3.6 / 10.8 um, PMOS L 0.25 um | 1.55 / 1.55 um, PMOS L 0.25 um |
| driver chain | 2 inverters, taper 6 | 2 inverters, taper 3.5 |
| gap at the plates | 1.5 ns | 1.5 ns |
| plate edge, tt | 0.162 ns | 0.153 ns |
| pumping MIM area | 22400 um2 | 18148 um2 |
| rise time at `ss_cold`, predicted / simulated | 184.7 / 196.1 us | 185.8 / 183.0 us |

The rise times are those of the start-up run of each search. The SKY130 one is 6.2 % slower than predicted, inside the 7.5 % margin. SG13G2 holds the same rows with 60 % of the capacitance, because its start-up at `ss_cold` stays closer to the output-resistance limit: the fitted scale on that limit is 1.24 there and 1.91 on SKY130, whose cold PMOS has a threshold near 1 V.

### Model against ngspice

`make compare` runs the 24 chain variants and the 6 start-up runs and prints one table, with each miss as (ngspice - model) / model in % and every output miss over 10 % marked `MISS`. The efficiency compared is the model's core efficiency, because the benches drive the plates from ideal sources. An excerpt of `taylift compare --jobs 4` on the committed sizes (run folders `build/runs/compare_KIT_CORNER_N`):

```
variant                    | vout (V)                     | efficiency (%)               | ripple (mV)                  | rise_time (us)               |
                           |     model   ngspice   miss % |     model   ngspice   miss % |     model   ngspice   miss % |     model   ngspice   miss % |
sky130 tt N=4              |     5.631     5.633    +0.04 |     88.53     89.77    +1.40 |     4.569     4.669    +2.20 |                              |
sky130 ss_cold startup     |                              |                              |                              |     184.7     196.1    +6.17 |
ihp-sg13g2 ff_hot N=4      |     5.379     5.382    +0.06 |     71.57     76.17    +6.43 |       6.2     6.647    +7.21 |                              |
output misses over 10 %: none
```

The largest output miss is 0.13 % on SKY130 and 0.20 % on SG13G2. The table ends with each figure's largest miss against the margin that the search held, so a search made with too small a margin shows as `OVER`.

## Sign-off

`signoff` is the project's sign-off command and a tool that the project needs. It is run on each configuration from the root of the repository:

```
signoff run signoff/pump_sky130.toml
signoff run signoff/pump_sg13g2.toml
signoff run signoff/fuse_sky130.toml
signoff run signoff/fuse_sg13g2.toml
```

The SKY130 configuration names the whole pump `charge_pump` with its schematic, `design/sky130/charge_pump.spice`, and runs its decks `benches/sky130/n4.sp`, `n1.sp`, `startup.sp`, `idle.sp` and `mode.sp` at every corner, `phases.sp` with 40 mismatch samples at tt, and `held.sp` (the pump held by `dis`, where the detector must report it discharged) with 40 mismatch samples at ff and -40 C. The decks `n3.sp` and `n2.sp`, which no row names, run in characterisation only (`make characterise-pump`, configuration `characterise/pump_sky130.toml`), because CI must end within 60 minutes on two cores. After each run, `taylift stress` reads the raw files that the deck wrote and prints `vmax_v`, the largest voltage between two terminals of any MOS of the pump, which the row `mode_overstress` judges on the mode bench. Until the pump is drawn, each row is judged on the schematic as ROW/schematic and the row itself stays on the pending list. Every pump deck starts from the stored settled state of its corner (`design/sky130/states/CORNER.json`), the count latch, the hold latch and `byp[3:1]` included, or from the model's values where no state is stored. A deck is not told its corner, so it finds the state whose temperature and supply match its own and sets its `.ic` parameters to it with `alterparam` before the first analysis. The settling rule stays in every deck, so a stale state costs only cycles. `make states` runs `n4` and `n1` at each sign-off corner with `signoff sim`, stores their settled nodes with `taylift states` and rewrites the decks. `make benches` writes the decks from the sizes, the stored states and the netlist with `taylift benches`, and `make compare-pump` prints the model's prediction for the whole pump beside the figures of the last `signoff run` (N=4 and N=1; `taylift compare-pump design/sky130/charge_pump.json --runs build/signoff/pump_sky130/spec build/characterise/runs --stages 4,3,2,1` adds N=3 and N=2 from the characterisation runs). The figures of the schematic are in the user guide, page Charge pump, section Simulated performance. What each bench costs, the tolerance and time step of each bench and why, and the projection of CI's time with every block present are on the page Sign-off (`doc/sign-off.rst`); `taylift costs build/signoff/pump_sky130` prints the cost table of the last run.

Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which is the state of every configuration in this release. The limits files `signoff/NAME.limits.toml` are copies of the locked specification and are never edited. Each configuration includes its limits file and adds the cells, the project's own rows and the fault entries.

The project's row `model_vout` of each pump configuration runs `benches/model_vout.py` at each sign-off corner. It chains the stage netlist that signoff hands over (the extracted stage on SKY130, the schematic on SG13G2 until its stage is drawn) into 1 to 4 stages and prints the largest output miss of the model, which must be 10 % or less.

| configuration | cells | state |
|---|---|---|
| `pump_sky130` | `pump_stage` (DRC, LVS, extraction), `charge_pump` (not laid out) | DRC, LVS and extraction pass on `pump_stage`, the `mim_spacing` fault is caught by DRC, the project's row `model_vout` passes, every other spec row is open |
| `pump_sg13g2` | `pump_stage` (schematic only), `charge_pump` (not drawn) | `model_vout` is met on the stage schematic, every spec row and fault is open |
| `fuse_sky130`, `fuse_sg13g2` | `fuse_array` (not drawn) | every spec row and fault is open |

`.ci/run` installs what it uses, runs `make test` and `make`, runs `signoff run` whole on the four configurations, prints the pending list and the cells not drawn yet, and fails when a test fails or a run ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Doubler stage

The stage contains an NMOS cross-coupled pair from `in` to the internal nodes `a` and `b`, a PMOS cross-coupled pair from `a` and `b` to `out`, and two MIM capacitors of C/2 from `a` and `b` to the plate clocks. The sizes are read from `design/sky130/pump_stage.json`, which the search writes from `design/sky130/charge_pump.json`, by the netlist generator and by the layout script.

| port | description |
|---|---|
| `in` | stage input |
| `out` | stage output |
| `phi1` | clock on the bottom plate of the capacitor at `a` |
| `phi2` | clock on the bottom plate of the capacitor at `b` |
| `vss` | substrate |

| device | kit device | size |
|---|---|---|
| NMOS pair | `nfet_01v8` in deep n-well, p-well at `in` | W/L 1.4 / 0.39 um |
| PMOS pair | `pfet_01v8`, n-well at `out` | W/L 1.8 / 0.19 um |
| each plate | `cap_mim_m3_1`, top plate on `a` or `b` | 7 units of 20 x 20 um, 5.68 pF |

The layout script `layout/sky130/pump_stage.tcl` runs Magic in batch, places the devices from Magic's `sky130` generators and paints the wiring. The deep n-well and the n-well ring around it are tied to `out`, and the PMOS pair sits in an extension of that ring. The two capacitor columns stand side by side above the switches. The cell is 45.72 um by 171.74 um.

### Stage testbench

`make` extracts the stage with `signoff extract` and simulates the extracted netlist at tt and 27 C. The input is held at VDD, the plate clocks are ideal 1 MHz sources with 3 ns edges, and the output carries 1 uA and 100 pF. Every node starts at the predicted value. The run stops when the cycle mean of `out` drifts by 0.1 mV per cycle or less, or after 300 cycles, and prints its figures in either case. The prediction is

    Vout = Vin + VDD * C / (C + Cpar) - Iload / (f * C)

where C is the MIM capacitance of both plates plus the extracted capacitance from each top plate to its own clock, and Cpar is the rest of the extracted capacitance on `a` and `b`. The two must agree within 2 %.

| figure | value |
|---|---|
| C | 11.874 pF (11.368 pF of MIM and 506 fF from top plate to own clock) |
| Cpar | 25.7 fF |
| predicted output | 2.3132 V |
| simulated output | 2.3095 V |
| miss | -0.16 % |
| ripple | 3.6 mV |
| drift | -94 uV per cycle after 23 cycles |

These figures come from `make extract stage` on the extracted netlist of this release's layout (run folder `build/runs/tran_pump_stage_extracted`). Note that Magic counts about 253 fF per plate between the top plate metal (metal 4) and the bottom plate (metal 3) over the MIM area, although the MIM's own top plate lies between them. This adds about 4 % to C in the extracted netlist, so the extracted stage is likely slightly optimistic.

## Repository

| folder | contents |
|---|---|
| `taylift/` | the sizing tool: kits, specification, device data, model, search, netlists, benches, comparison |
| `design/sky130/`, `design/sg13g2/` | device data, rise fit, recorded misses, sizes and the generated netlists |
| `benches/` | the signoff bench of the `model_vout` row, and the SKY130 pump's decks under `benches/sky130/` (generated by `taylift benches`) |
| `layout/sky130/` | Magic layout script |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | tests, with `cases/` (the project's own inputs) and `faults/` (planted faults) |
| `doc/` | block descriptions, the sizing tool, sign-off cost and tolerance, characterisation and the design review table |
