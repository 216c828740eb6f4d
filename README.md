# ganlay

ganlay is a Python library of analog layout primitives for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, rhigh, rppd and cap_cmim), and the blocks built from them. Each primitive is drawn with `klayout.db` and the kit's SG13_dev PCells, and one call returns the cell, its SPICE subcircuit, its port list and a CDL view for the kit's KLayout LVS deck. The subcircuit is written from the same parameters as the layout, never extracted from it. The first block is a 3-bit IF programmable gain amplifier for receivers that duty-cycle their IF strip.

## Set-up

On a fresh machine two commands do all of the set-up and checking:

```sh
make        # builds every catalogue layout and the PGA's netlist, layout, LEF and model into build/ and signs them off
make test   # the same, then the pytest suites
```

`.ci/run` installs what these commands use and runs `make test`. It installs the Debian packages make, patch, git and python3-tk, and a virtual environment with the package and its test extras. The CACE runner imports matplotlib's Tk backend, which Debian's python3 lacks without python3-tk. `make lef` writes the PGA's LEF abstract `build/lef/pga.lef` from its GDS with Magic, and `views/pga.lef` is the committed copy that sign-off compares with it. `make check-layout` runs the project's own layout check (guard rings and dummy rows) over the whole catalogue, and `make draw SEED=n COUNT=n` builds and signs off COUNT random legal sizes of every primitive, as a score that never gates CI. `make kit-lvs` runs the kit's KLayout LVS deck on every catalogue cell that `make cells` built and on the PGA, each against its CDL view (`make kit-lvs BUILD=build/draw` on a draw). It is a record for designers who verify with that deck, never a gate, and CI does not run it.

## Tools

The flow needs the following on the machine, with the kit `ihp-sg13g2` under `$PDK_ROOT` (default `/opt/pdk`):

| tool | used for |
|---|---|
| KLayout (`klayout`, and the `klayout` Python module) | drawing every cell under `klayout -zz -r`, and the layout check |
| `signoff` | sign-off: DRC, LVS, extraction and the benches run on the extracted netlists (`signoff help` tells what each check runs) |
| the kit's KLayout LVS deck (`run_lvs.py`) | `make kit-lvs` only, outside CI |
| xschem | writes the PGA netlist from `blocks/pga/pga.sch` with the kit's xschemrc (`make netlist`) |
| ngspice, Magic, Netgen | run by `signoff`, ngspice also by the tests and the PGA's hand sizing, and Magic by `make lef` |
| OpenVAF | compiles the PGA's Verilog-A model (`make model`, and `tests/test_model.py` itself) |
| Python 3.11 or newer with NumPy and pytest | the PGA benches' FFT and settling search, and the tests |
| CACE 2.13 (with PyYAML and matplotlib, all in the test extras) | the PGA's characterisation over the specification's whole corner grid (`make datasheet`), and one test condition at tt in CI |

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints at its end. Every Python package that the project needs is served by PyPI, so none is replaced by a stand-in.

## Using a primitive

A primitive is called from a script run by KLayout in batch mode. `examples/segment.py` draws a switch-resistor segment in a p+ ring and writes its GDS cell and netlist:

```python
from ganlay import build
from ganlay.primitives import switch_resistor

layout = build.new_layout()
segment = switch_resistor(layout, "segment", res_w=1.0, res_l=6.0, switch_w=0.5, switch_l=0.45, ring="p")
layout.write("segment.gds")
with open("segment.spice", "w") as spice:
    spice.write(segment.spice)
```

```sh
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r examples/segment.py -rd out=segment
```

A parameter outside the kit's or the generator's limits raises `ganlay.ParameterError`, which names the parameter and its limit, and leaves no cell in the layout. The primitives, their ports and the catalogue sizes are described in `docs/primitives.md`. The catalogue of built cells is `cells/catalog.py`.

## The PGA

The PGA's hand sizing, schematic, symbol, layout script and benches are in `blocks/pga/` and `benches/pga/`. `make layout` draws it, and `signoff/pga.toml` holds the netlist that Magic extracts from the layout to the specification at eight corners and over 30 Monte Carlo samples, and to a phase margin of at least 60 degrees in its local loops. The crossing study runs outside CI from `signoff/pga-study.toml`. `make datasheet JOBS=n`, with a Python that has the test extras (`PYTHON=.venv/bin/python`), runs the CACE datasheet `blocks/pga/cace/pga.yaml` over the specification's grid of 135 conditions and 30 Monte Carlo samples on the schematic and on the extracted netlist, outside CI, one chunk for each MOS corner, and writes `docs/pga-grid.md` from the tables in `blocks/pga/cace/results/`. Its testbenches are xschem schematics that instantiate the block through its symbol, written from the sign-off decks by `scripts/cace_benches.py`. `docs/pga.md` describes the design and its results. `docs/pga-datasheet.md` is the datasheet for the block's users, and `make docs` writes it and `docs/pga-grid.md` again from the committed results without simulating.

The behavioural model `views/pga.va` is written by `views/pga_model.py` from the extracted netlist's CACE results at tt (`blocks/pga/cace/results/extracted-point.csv`, from `scripts/cace_grid.py --netlist extracted --chunk point`). `make model` writes it again where its generator or those results are newer, and compiles it with OpenVAF into `build/model/pga.osdi`, `views/pga_model.spice` wraps it as the subcircuit `pga`, and `python3 benches/pga/model.py BENCH` runs a bench deck on it in place of the transistor netlist.
