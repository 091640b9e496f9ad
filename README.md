# Himsi

Himsi sizes current-mode analog blocks on SKY130 from targets. Its first block is `fdccii`, a
fully differential second-generation current conveyor built from nfet_01v8_lvt and
pfet_01v8_lvt. Each side is a differential difference amplifier of split-tail, degenerated NMOS
pairs in deep n-well, cascoded into a wide-swing PMOS mirror, driving a PMOS common-source stage
in unity feedback. The X stage and every Z copy are identical cascoded stacks on one Miller node.
The conveyor is the building block of the current-mode universal biquad of Gür and Anday ("A
Novel Current Mode Universal Active-RC Filter Using FDCCIIs"), built at schematic level, and the
third block is `bias`, the bias generator that feeds both conveyors. doc/conveyor.rst describes
the conveyor, doc/filter.rst the filter's passives, the f0 trim and the biquad's benches,
doc/bias.rst the bias generator, and doc/design_review.rst the review of the plan and how each
finding is covered.

The tool builds its own gm/ID tables from ngspice, picks every W, L and finger count of the
conveyor from targets of X impedance, noise and current, explains each choice, predicts the
conveyor's figures, and writes the xschem schematic, symbol and netlist. Magic Tcl scripts draw
the layout from the same device table.

## Use

    make        # tables, sizing of design/worked_case.toml, schematics, netlists, benches, layout
    make test   # the tests; a listed miss is an expected failure (xfail) and is printed

`make` needs ngspice, xschem, Magic, KLayout's Python module (in $PYTHON_EXE), the sky130A kit
in $PDK_ROOT and a Python 3.10 or newer as `python3`. On first use it makes its own environment
in build/venv and installs the tool there with numpy, scipy, sympy and pytest from PyPI; after a
change of pyproject.toml, `make venv` installs it again. `make test` and sign-off's post scripts
use that environment too. The commands below run from the project's root as
`build/venv/bin/python -m himsi.cli COMMAND ...`, which takes the tree's own code, as make does.

| Command | What it does |
|---|---|
| `himsi tables` | ngspice sweeps of both transistors at every process and temperature of a corner or crossing (tt, ss and ff at their locked temperatures, fs and ss at 85 C, and ss and ff at 27 C for the trim's search) into build/tables |
| `himsi size design/worked_case.toml` | prints the filter's passives from equation (5) as drawn, with f0, Q and their sensitivities (see The filter's passives); sizes the conveyor at the worked case's corners, holds it at its crossings (refusing a miss that is not listed out of reach), prints the device table beside the predictions, writes build/size, design/fdccii.sch and .sym, build/netlist/fdccii.spice, and then sizes the f0 trim (capacitor banks and switches), predicts its code at each corner, and writes the biquad's design/biquad.sch and .sym and build/netlist/biquad.spice |
| `himsi size CASE --parasitics FILE` | the same, with the wiring capacitance of an extracted netlist and a junction estimate in the small-signal network (not used by `make`) |
| `himsi biquad design/worked_case.toml` (`make biquad`) | the filter's passives, the trim and the biquad's schematic and netlist alone, from the conveyor's last sizing, without sizing the conveyor again |
| `himsi biquad CASE --out DIR` | the same for another filter on the same conveyor (tests/cases/filters/), with everything written into DIR, so that the worked case's views stay as they are |
| `himsi copies design/worked_case.toml` (`make copies`) | the conveyor's schematic and netlist from its last sizing with the worked case's copy ratios, without the search |
| `himsi bias design/worked_case.toml` (`make bias`) | sizes the bias generator from the case's [bias] targets, predicts its output and supply currents at each corner (as simulated and on silicon), and writes build/size/bias.txt, .json and .tcl, design/bias.sch and .sym, and build/netlist/bias.spice |
| `himsi report` | prints the last sizing report |

## Sign-off

The project is judged by the `signoff` command, which must be installed on the machine:

    signoff run signoff/himsi.toml

It runs DRC, LVS and extraction on the layouts of the conveyor and the bias generator, the
conveyor's bench and the generator's bias and start-up benches on the extracted netlists, with
wire resistance and capacitance, at every locked corner and over mismatch, and the biquad's ac,
supply, PSRR, noise and THD benches, each after the f0 trim's search, on its schematic netlist
until its layout exists. A second noise bench,
noise_resistors, runs that netlist again with each res_xhigh_po as a linear resistor, because
ngspice gives the kit's resistor no thermal noise.
Only a run whose last line is SIGNOFF PASS is signed off.
Every figure not yet met, and every row, cell and fault of the specification not built yet,
stands in signoff/pending with its reason. CI (.ci/run) runs `make`, `make test` and the whole
sign-off, and prints that list.
