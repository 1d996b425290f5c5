# Cleat

Cleat is a Python library that writes Magic Tcl for matched layout in IHP SG13G2. It draws common-centroid differential pairs, current mirrors with dummies and guard rings from the device sizes in an xschem schematic, and Magic turns each script into a .mag and a GDS. The blocks built with it are signed off over corners and mismatch after extraction.

The first block is the residue amplifier of a 2.5-bit MDAC with digital-amplifier correction, after K. Yoshioka et al., "A 0.7V 12b 160MS/s 12.8fJ/conv-step Pipelined-SAR ADC in 28nm CMOS with Digital Amplifier Technique", ISSCC 2017. Its op-amp `ota_fc` is drawn and meets its rows after extraction at every corner (`doc/ota_fc.rst`), and so are its two capacitor cells, the MDAC array `mdac_array` (`doc/mdac_array.rst`) and the correction C-DAC `cdac_da` (`doc/cdac_da.rst`), and its constant-VGS switch `boot_switch` (`doc/boot_switch.rst`). The DA comparator `comparator` is drawn and meets its offset, decision-time and kickback rows after extraction in the short form (`doc/comparator.rst`). The top cell `residue_amp` is drawn as a schematic from these cells, the transmission-gate cells `sampling_switch` and `reference_switch`, their decode and the comparator's enable, and its residue rows run on that schematic at every corner and over mismatch (`doc/residue_amp.rst`). With the drawn cells' extracted netlists beneath that schematic, its residue rows residue_error_corners and residue_charge_balance fail at fs and ss_cold. Its layout is not drawn yet. The residue bench and the XSPICE SA logic that its rows need are also proven on a behavioural stand-in of the block (`doc/residue_bench.rst`). The parts that are not built yet are listed in `signoff/pending`.

## What you need

| tool | use |
|---|---|
| Python 3.11 with pip | the library and its tests |
| Magic, with the kit's magicrc | layout from the Tcl scripts |
| xschem | netlists from the schematics |
| ngspice | benches |
| KLayout and netgen | DRC and LVS inside `signoff` |
| `signoff` | the project's sign-off command |
| the IHP SG13G2 kit under `$PDK_ROOT` | rules, device models and tool set-up |

The project needs the `signoff` command. It judges DRC, LVS, extraction, the benches over corners and mismatch, the lock and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, each of them on the pending list.

## Commands

| command | what it does |
|---|---|
| `make signoff` | installs the Python dependencies, builds every netlist, bench deck and layout from source and runs `signoff run` on the primitive gallery, on the short form of the residue amplifier and on the constant-VGS switch (`signoff/boot_switch.toml`) |
| `make test` | runs the tests, then the builds and sign-offs of the gallery, the residue amplifier and the switch, then prints `signoff/pending` |
| `make signoff-full` | runs the full specification of the residue amplifier, which a release needs, and with it the residue bench on the top cell's schematic (`signoff/residue_amp.top.toml`) |

`.ci/run` calls `make test` with an empty home folder.

## How a cell is built

1. You draw the schematic in xschem under `blocks/`. Device sizes live there only.
2. The build netlists it into `build/netlist/CELL.spice`.
3. The cell's recipe (`layout.py`) reads each device's width, length and finger count from that netlist by instance name and calls the primitives.
4. A block of several groups is joined by `cleat.assembly`, which places the groups and runs one Metal5 trunk per shared net, with Metal4 stubs from each group's Metal3 columns and from each guard ring.
5. `cleat.magic.build` writes `build/tcl/CELL.tcl`, runs Magic in batch and leaves `build/mag/CELL.mag` and `build/gds/CELL.gds`.
6. `signoff run` checks the GDS against the netlist.

The top cell's schematic is written by `blocks/residue_amp/schematic.py` from the cells' symbols, and xschem netlists it with every cell beneath it into `build/netlist/residue_amp.spice`. Until its layout exists, signoff runs its rows on that schematic in the full form. The short form leaves the residue bench out, because one run on the schematic takes 150 to 170 s and its 45 runs would need over an hour of CI's two cores, so its residue rows stay on the pending list.

Bench schematics under `benches/` are netlisted into `build/bench/BENCH.spice`, and signoff runs them on the extracted cells.

## Primitives

| primitive | what it draws |
|---|---|
| `mos_row` | one diffusion strip of lv nMOS or pMOS fingers from a pattern string, with contacted sources and drains, gate contacts, and one Metal2 track per net |
| `diff_pair` | two rows, ABBA over BAAB, with end dummies, Metal3 columns joining the rows and a guard ring |
| `current_mirror` | one row with the reference in the middle and the outputs split symmetrically on both sides, end dummies and a guard ring |
| `guard_ring` | a closed, contacted ring of substrate tie (around nMOS) or n-well tie (around pMOS) with its Metal1 strap |
| `matched_group` with `spread` | rows of several devices that share a source, each device's pairs of fingers spread over the rows and along them so that every centroid sits near the group's centre |
| `cap_array` with `binary_grid` | cap_cmim units on a grid assigned to groups, one ring of dummy units with both plates on a fixed net, bottom plates on Metal4 tracks to one Metal3 bus per group, and top plates joined on TopMetal1 or strapped on TopMetal2 |
| `logic_column` | stages of an nMOS row beside a pMOS row, such as inverters and transmission gates, with the nMOS rows in one substrate-tie ring and the pMOS rows in one n-well-tie ring |
| `row_stack` with `recipe.region` | regions of rows stacked from the bottom up, each in its own guard ring, every row centred on one axis, and one Metal3 column per net over all the rows that hold it, in an order that you give with empty positions where two columns must keep apart; each device keeps its own finger size |

In a pattern string each letter is one finger of a device and `D` is a dummy. Neighbouring fingers share a diffusion, so the pattern must let every shared diffusion carry one net. A dummy has its gate on the rail that turns it off and both diffusions on its neighbour's net, so it joins no two nets. LVS keeps such a dummy as a device, so the schematic lists the dummies too (instances named `MD...`), and the recipe fails when the drawn dummies and the listed ones differ.

A capacitor array takes its unit size from the schematic, where each group is an instance array of single units (`C7[127:0]`), never one instance with `m`, because the kit's mismatch model scales one draw by the instance's own area (design review R8). The recipe fails when the grid and the schematic differ in units by net. The dummy units have both plates on one net, so LVS drops them and the schematic leaves them out.

## Checks

`python3 -m cleat.checks.guard_rings FILE.gds [CELL]` fails unless every MOS gate lies inside a closed, contacted and strapped ring of the tie that matches its body. `make check-rings` runs it on the gallery's MOS cells, `make check-rings-ota` on `ota_fc`, `make check-rings-cdac` on the drivers of `cdac_da`, `make check-rings-boot` on `boot_switch` and `make check-rings-comparator` on `comparator`.

## Layout of the repository

| path | content |
|---|---|
| `cleat/` | the library: technology, geometry, Tcl writer, Magic runner, netlist reader, primitives, checks |
| `blocks/` | schematics and layout recipes |
| `benches/` | ngspice benches, and the XSPICE SA logic `sa_logic.spice` with its symbol |
| `signoff/` | sign-off configurations (`primitives.toml`, `residue_amp.toml`, `residue_amp_short.toml` and the design file they share, `boot_switch.toml` and `boot_switch_full.toml` with theirs), the copies of the locked limits and the pending list |
| `tests/` | pytest tests, with `cases/` for inputs the project writes, `fixtures/` for files from elsewhere and `faults/` for the planted patches |
| `doc/` | design review, datasheets, their pictures and the scripts that draw them (`doc/scripts/`, which need the `doc` extra: `pip install -e '.[doc]'`) |
