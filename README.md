# epoch-trim

Timing cells for IHP SG13G2: delay cells whose delay tracks the logic over temperature, a C-element, programmable and asymmetric matched delays and hold-fix buffers, with the 4-bit bundled-data adder stage that proves them.

Every cell starts as a hand-written schematic (cells/NAME/NAME.cdl) with a short options file (NAME.toml). The generator in src/epoch_trim/ places the devices with a CP-SAT model, routes them on the row template's tracks with a second one, draws the layout with klayout.db and writes the LEF, the Verilog model and a report. The characteriser runs ngspice on the netlist that `signoff extract` writes, at the three locked corners, and the Liberty in lib/ and the Verilog's specify delays come from it. See doc/template.md for the row template and doc/generator.md for the solver models.

## Set-up

```
make          # build every cell (GDS in build/gds, views in build/views) and its Liberty (build/lib)
make check    # pytest, then signoff run signoff/epoch_trim.toml
```

`make views` copies the generated LEF, Verilog, reports and Liberty into cells/ and lib/ for committing; signoff's rebuilt check compares them with a fresh build.

## Tools needed

- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.
- KLayout, Magic, Netgen and ngspice as signoff uses them, and the IHP SG13G2 kit under PDK_ROOT (ihp-sg13g2) with OpenROAD-flow-scripts under FLOW_HOME.
- Python 3.11 or newer with the packages of pyproject.toml: ortools (CP-SAT), liberty-parser, jinja2, numpy, pytest and klayout. All are served by PyPI.

.ci/run installs the packages into a venv in the clone, runs `make check` with an empty HOME, and prints signoff/pending and build/times.txt.
