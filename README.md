# gadmo

gadmo draws SKY130 analog layouts from a small set of primitives and builds from them the always-on bias of a battery buck controller: the sleep path that keeps a 500 mV reference alive on a few microamps. Every device is a real `sky130_fd_pr` cell placed through the kit's own Magic generators. gadmo places, wires, rings and labels them, and writes the promise file that the ring check holds the layout to.

| block | what it is | state |
|---|---|---|
| bgr500 | self-biased bandgap, VREF = 500 mV, under 3 uA | PNP array drawn and signed off as a cell, with sizing, schematic and benches to come |
| amux4 | 4:1 thick-oxide analog test mux | not built yet |
| apad | analog pad with dual diodes and clamp | not built yet |

## Set up and run

You need these tools on the machine. None of them comes from a Python registry.

| tool | for |
|---|---|
| `signoff` | the project's sign-off of DRC, LVS, extraction, benches and planted faults. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list |
| magic, netgen, klayout, ngspice, xschem | drawing, extraction, LVS, the ring check, simulation and schematics |
| sky130A under `$PDK_ROOT` | the process kit |
| python3 (3.11 or newer), make, patch | the package, the build and the planted faults |

On a fresh machine, two commands do everything:

```
make          # makes .venv, builds every layout and netlist from source, runs signoff run on bgr500
make check    # unit tests, then signoff run on every configuration, whole, then prints signoff/pending
```

`make check` depends on the build alone, so CI signs bgr500 off once. `.ci/run` checks the tools and the kit, makes its own `.venv` with the pinned packages of `pyproject.toml`, and calls `make check`.

## The PNP array

`pnp_array` is the 3 x 3 common-centroid array of `sky130_fd_pr__pnp_05v5_W3p40L3p40` at the heart of bgr500. Q1 is the centre unit and Q2 the eight around it, so N = 8 and both devices share one centroid. Base and collector of every unit sit on VSS. A substrate guard ring with li and metal 1 surrounds the array and is strapped to the VSS port.

| port | layer | connects |
|---|---|---|
| E1 | metal 3 | emitter of Q1 |
| E2 | metal 2 | emitters of the eight Q2 units |
| VSS | metal 2 | bases, collectors and the guard ring |

```
gadmo prim pnp-array --device pnp_05v5 --ratio 8 --pattern centroid --guard ring
```

This writes `build/prims/pnp_array.promises.toml` first, then the Magic Tcl and the `.mag`. The same call in Python is `prims.pnp_array(ratio=8, pattern="centroid", guard="ring")`. The LVS reference is the schematic `xschem/pnp_array.sch`, netlisted by xschem into `build/xschem/pnp_array.spice`.

| result | value | run |
|---|---|---|
| DRC, kit KLayout deck and Magic full rules | no violation | `signoff run signoff/bgr500.toml` |
| LVS with pins and device sizes | 9 devices and 3 ports match | the same run |
| area | 644.12 um2 | the same run |
| wiring capacitance | 10.89 fF | the same run |
| ring promise | found on VSS, 509.86 um2 enclosed | the same run, bench `rings` |

The enclosed area equals the hand value (2 x 6.44 + 6.70 + 2 x 1.5)^2 = 509.86 um2, which `tests/test_pnp_array.py` checks.

Other ratios that fill an odd square of 3 x 3 or more are drawn the same way. A ratio of 24 (5 x 5) was drawn once outside CI, with a SPICE schematic of 25 units, and `signoff run --only drc,lvs,spec` found it clean in DRC and LVS with its ring found. CI builds only the ratio 8 array of bgr500.

## The ring check

```
gadmo check rings build/prims/pnp_array.mag
```

The check writes the `.mag` to GDS with Magic, then traces it with KLayout's netlist extraction. A promised ring counts only when it encloses every instance of the devices it guards and lies on its named net through drawn conductors, never through the substrate. It prints one line per promise, then `promised` and `missing`, and exits 1 when anything is missing and 2 when it cannot run. A promise file that is missing, empty or garbled fails.

| option | effect |
|---|---|
| `--netlist SPICE` | also demands that the extracted netlist holds the promised number of devices |
| `--figures` | exits 0 once the figures are printed, and leaves the verdict to the caller, as the `rings` bench of signoff does |
| `--run DIR` | the folder for Magic's GDS |

## Open items

`signoff/pending` lists every row, cell and fault not built or not met yet, each with its reason. CI prints it at the end of every run.
