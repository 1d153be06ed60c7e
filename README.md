# hearthlay

hearthlay is a Python library of layout generators for the IHP SG13G2 process. It draws its own sg13_lv_nmos, sg13_lv_pmos, cap_cmim and tap devices with klayout.db, builds guard rings, matched pairs, routed device rows, symmetric blocks, current mirrors, common-centroid capacitor arrays in rings of dummies and inverter banks from them, and writes the xschem symbol and schematic of what it draws. No kit PCell or kit macro is placed or copied.

The library is proved on sar8, an 8-bit asynchronous SAR ADC at 1.2 V that sleeps between bursts and must convert correctly on its first sample after wake. Its specification is `signoff/sar8.limits.toml`. The blocks drawn so far are the comparator, `sar8_comparator`, a two-stage dynamic latch comparator (double tail) with an NMOS input pair, the capacitor DAC, `sar8_cdac`, both sides' arrays of 128 unit MIMs with the bottom-plate drivers of every switched group, the plain sampling switches, `sar8_sample`, a transmission gate a side, the analog core, `sar8_core`, which places the DAC, the switches and the comparator with their wiring, the loop logic, `sar8_logic`, from the kit's standard cells, placed in rows by the library and routed by OpenROAD, and the whole converter, `sar8_adc`, which places the core and the loop with their wiring.

## Setting up

The kit must be installed under `$PDK_ROOT/ihp-sg13g2`, and xschem, ngspice, Magic, KLayout, OpenROAD and Icarus Verilog must be on the path. The Python package and its dependencies (klayout, gdstk, numpy, scipy, and pytest for the tests) install with

    python3 -m pip install -e '.[test]'

Then two commands do the work:

    make        # every layout, netlist and view, into build/
    make test   # the tests (pytest)

`make logic` writes the loop's netlist from the switching list, places and routes it, and `make check-logic` runs its gate-level testbench (Icarus Verilog with the kit's cell models) on every code, the wake sequence and a common rise of the comparator's outputs, for both switching lists. `make gallery` draws the library's gallery, every primitive at its least legal size, a typical size and a large one, into `build/library/`. `make check-rings` runs the project's guard-ring closure check on every built layout and on the gallery's cells that hold a ring. `make check-wiring` extracts the comparator with `signoff extract` and fails unless its like nets (`dip` and `din`, `outp` and `outn`) carry wiring within 1% of each other and its total wiring is at most 60 fF. `make check-dac` extracts the DAC and fails unless every switched group's capacitance to its top plate lies within 0.1 unit of its count, the two top plates' parasitics lie within 0.4 fF of each other, and every group lies within 30% of its units times the kit model's unit capacitance. `make check-core` makes the same checks of the weights and top plates on the extracted core, with the sampling switches and the comparator's inputs on the plates. `make adc` places the built core and loop and wires them into `sar8_adc`, and `make check-adc` makes the same checks again on the extracted ADC. `make check-mirror` extracts the gallery's 1:4 current mirror and fails unless the standard deviation of its ratio over 40 mismatch samples lies within a factor of 1.5 of the Pelgrom hand calculation. `make sizing` runs the comparator steps of the sizing method on the extracted comparator (each size tried is drawn and extracted by `signoff extract`), rewrites the tail's length and width and the reset widths in `sar8/sizes.toml`, writes `doc/sizing.rst`, and then rewrites the schematics and rebuilds the layout and netlist from the new sizes. `make studies` runs the short studies of the design review under `benches/studies/`. The offset check among them reads the offset bench's runs of a finished `signoff run`, so it comes after one, as does the steady-code check, which reads the `loop` and `convert` runs at typical. `bash benches/cost.sh` times one run of each bench at each corner, each bench's typical runs with their mismatch samples, the extractions and the gallery, and writes `build/cost/cost.txt`.

## Sign-off

Sign-off needs the `signoff` command, which is not part of this repository. It is run as

    signoff run signoff/sar8.toml

and judges DRC, LVS, extraction, the specification's rows over corners and mismatch, the project's own row `comparator_offset_spread`, and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. The library's gallery is judged by

    signoff run signoff/library.toml --only drc,lvs

which ends SIGNOFF PARTIAL at best, because its cells have no LEF, Liberty or Verilog view for the other checks of a cell library; it fails on any DRC or LVS error. A run that ends SIGNOFF OPEN has items that are still open, and every one of them is listed with its reason in `signoff/pending`.

## Layout

| path | holds |
|---|---|
| `hearthlay/` | the library: kit layers and rules (`tech.py`), shapes, devices, structures, the row router and the OpenROAD call for standard-cell rows (`route.py`), the row placer (`rows.py`), the symmetric block (`symmetric.py`), netlists, xschem views, the gallery (`gallery.py`) |
| `hearthlay/checks/` | the project's own layout checks |
| `sar8/` | the block generators, their sizes (`sizes.toml`) and the DAC's switching scheme (`switching.toml`) |
| `xschem/` | generated symbols and schematics, and the project's `xschemrc` |
| `sizing/` | the sizing method |
| `benches/` | the benches (`convert`, `noise`, `offset`, and `loop` with its parts `loop_weights`, `loop_offsets`, `loop_noise` and `loop_model`), the loop logic's gate-level testbench (`logic/`), and the design review's studies |
| `signoff/` | the sign-off configurations (`sar8.toml`, the gallery's `library.toml`), the locked limits and the pending list |
| `doc/` | the library, the design review, the comparator and its sizing, the capacitor DAC, the sampling switches and core, the loop logic, the top level, the conversion bench, the loop bench, the crossings, the cost of CI |
| `tests/` | pytest, with `cases/`, `fixtures/` and the fault patches in `faults/` |
