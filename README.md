# atslice

atslice is a radiation-tolerant arithmetic cell library and datapath tiler for
the IHP SG13G2 process. The cells follow the hardening of "Mitigating Single
Event Upsets From Combinational Logic" (Hass, Gambles, Walker and Zampaglione):
gates whose rise and fall delays match for every input, so a transient does not
spread on its way to the flip-flop, and a dual-rail flip-flop whose second
input is delayed. On top of that the datapath keeps a quiet substrate. Logic
cells carry no taps, and the tap cell ties the substrate to a separate pin
`VSUB` on Metal2 that never joins the VSS rail, so the datapath can sit a few
hundred microns from an LNA or PLL.

Every polygon is drawn in Python on klayout.db by one script per cell, from
three tables:

| file | holds |
| --- | --- |
| `rules/sg13g2.yaml` | kit rule values, each with its rule name from the SG13G2 layout rules, and our hardening rules with a reason each |
| `sizing/cells.yaml` | width, length and fingers of every device, in a balanced set and, for the test-bit gates, a gate-array set |
| `templates/slice.yaml` | the row (site, rails, NWell and pSD edges, device bands) and the slice estimates |

A value the generators need is added to the tables first. No PCell is used.

## Cells

| cell | function | sites | area (um2) |
| --- | --- | --- | --- |
| `atslice_xor2_1` | X = A ^ B (NOR2 into AOI21) | 8 | 14.52 |
| `atslice_maj3_1` | X = AB + AC + BC (symmetric complex gate and inverter) | 8 | 14.52 |
| `atslice_tap_1` | ntap1 to VDD, ptap1 to VSUB | 2 | 3.63 |

The areas are signoff's `area_um2` figures from `signoff run signoff/atslice.toml`,
as run by `.ci/run` on a clean clone at commit c2e597c (also in that run's
`build/signoff/atslice/report.json`).
Cells sit on the kit's `CoreSite` (0.48 by 3.78 um) and abut kit cells. Rails
are Metal1, 0.44 um wide, and pins are on Metal1. The NMOS body of a logic cell
is the body-only port `VSUB`, and a row needs an `atslice_tap_1` at least
every `row_tap_pitch`. The rest of the cell set, the slice and the 8-bit macro
are listed in `signoff/pending` until they are built.

Each cell has a layout script (`atslice/cells/`), a CDL schematic written from
the circuit (`cells/`), a LEF written from the GDS (`lef/`) and a Verilog model
(`verilog/`). GDS and extracted netlists are built, never committed.

## Use

    make         # build the GDS and LEF of every cell into build/
    make test    # build, run pytest, then signoff run signoff/atslice.toml

`make views` copies the rebuilt LEF over the committed files after a
deliberate change.

The library is signed off by the `signoff` command installed on the machine,
configured in `signoff/atslice.toml` and `signoff/atslice.limits.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on `signoff/pending`, the list of what is not met or not built
yet, with its reason. CI (`.ci/run`) installs its Python packages, runs
`make test` and prints that list.

## Requirements

Python 3.11 with klayout and PyYAML (pytest for the tests), GNU make, and the
machine's `signoff` with the tools it drives (KLayout, Magic, Netgen, ngspice)
and the ihp-sg13g2 kit under `$PDK_ROOT`. Every package the request names is
served here, so no substitute is used.
