# NECMA

NECMA generates SKY130 current-steering DAC arrays from a resolution and a unit current. Its first block is dac6, a 6-bit binary-weighted DAC with one extra LSB reference cell for self-measurement. The generators read one design record (`designs/dac6.toml`) and write the layout (GDS, drawn with klayout.db on the kit's layers) and the schematic SPICE of every cell.

## Commands

```
make dac      # builds the views of the default design dac6 under build/
make check    # runs the unit tests, then signoff run on dac6, on the generated dac5 and on dac8s
```

Both set up the Python environment (`.venv`, Python 3.11, with numpy, klayout and matplotlib from PyPI) on a fresh machine. `make check` also builds the gm/ID tables and mismatch coefficients that the tests need, in about 3.5 minutes on two cores. CI runs `.ci/run`, which calls `make check` and prints `signoff/pending` at the end.

| target | does |
|---|---|
| `make tables` | gm/ID tables and mismatch coefficients in build/tables, from ngspice runs of the kit's models |
| `make design` | writes designs/dac6.toml from the tables (`necma design`) |
| `make views` | layout and schematic of every cell from designs/dac6.toml, under build/ |
| `make test` | unit tests, spread over every core of the machine by pytest-xdist, one test file to a worker |
| `make signoff` | `signoff run signoff/dac6.toml` |
| `make dac5`, `make signoff-dac5` | `necma dac --bits 5 --unit-current 2u` into build/dac5, and its signoff run |
| `make design-dac8s` | writes designs/dac8s.toml, the segmented block's record, with the order of `necma order` |
| `make views-dac8s`, `make signoff-dac8s` | layout and schematic of dac8s and its cells, and `signoff run signoff/dac8s.toml` |
| `make signoff-dac8s-mc` | the locked Monte Carlo rows of dac8s (linearity and self-measurement, 40 samples each, `signoff/dac8s-mc.toml`), outside CI |
| `make crossings` | the specification's rows at the crossings of its ranges, outside CI (doc/crossings.rst) |
| `make crossings-dac8s` | the same crossings for dac8s (`signoff/dac8s-crossings.toml`), outside CI |

The command `necma` is installed in the environment as `.venv/bin/necma`, which the lines below use. After `make check`, `.venv/bin/necma size --bits 6 --unit-current 1u` prints the sizing and its predicted figures (4 to 8 bits are served), and `.venv/bin/necma check-layout build/gds/dac6.gds` checks the block's guard rings, dummies and latch-up reach. `.venv/bin/necma design --bits N --unit-current I` writes the record of another block to `designs/dacN.toml`, or to `designs/NAME.toml` with `--name NAME`, where NAME is a letter followed by letters, digits or underscores, and is neither a leaf cell's name nor one that ends in an underscore and a leaf cell's name (such as dac6_dummy). `.venv/bin/necma plot-linearity` draws DNL and INL per code of every linearity sample of the last signoff run, and `.venv/bin/necma datasheet` writes doc/datasheet.rst from it, with a port table and a picture of the layout beside it (`--from`, `--design` and `--config` name another block's run, record and configuration). A block whose Monte Carlo rows run outside CI gives that run with `--mc`, and the page then takes the rows of that run's benches from it, as in `.venv/bin/necma datasheet --from build/signoff/dac8s --mc build/signoff/dac8s-mc --design designs/dac8s.toml --config signoff/dac8s.toml --out doc/datasheet_dac8s.rst`, which also draws the map of the self-measurement beside the page. Each block's LEF abstract is written beside its GDS (build/lef/dac6.lef, build/NAME/lef/NAME.lef), and its schematic is one file that includes every leaf subcircuit. `.venv/bin/necma dac --bits N --unit-current I [--name NAME]` sizes, draws and writes a block of 4 to 8 bits into build/NAME (dacN unless given), with its testbenches, limits, signoff configuration and a datasheet stub, and prints the command that signs it off (doc/generate.rst). `.venv/bin/necma order` prints the switching-order study of dac8s against the paper on magic-square layout and writes the chosen order to build/order (doc/order.rst). dac8s, the 8-bit segmented block, is signed off in CI on its corner rows and a short Monte Carlo of the project's own, and its locked Monte Carlo rows run whole outside CI with `make signoff-dac8s-mc` (doc/dac8s.rst), whose self-measurement samples `.venv/bin/necma plot-selfcal` draws on the cluster grid. `.venv/bin/necma report` prints the arithmetic of the report on self-correcting converters beside its printed values (doc/converter.rst). doc/sizing.rst, doc/layout.rst and doc/benches.rst describe the method, the block and the benches.

## Tools

The project needs the following on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches and the lock |
| KLayout, Magic, Netgen | called by `signoff` for DRC, LVS and extraction |
| ngspice | the benches |
| `PDK_ROOT` holding sky130A | layers, rule decks and device models |

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which holds each figure, cell and fault that is not met or built yet.

## Layout of the repository

| folder | holds |
|---|---|
| necma/ | the Python package |
| designs/ | design records |
| benches/ | ngspice testbenches that signoff runs |
| signoff/ | signoff configuration, the locked limits and the pending list |
| doc/ | reference manual and design review table |
| studies/ | scripts behind figures quoted in the documents |
| tests/ | unit tests, their inputs in tests/cases/, values taken from documents in tests/fixtures/, planted faults in tests/faults/ |

`signoff/dac6.limits.toml` is a copy of the locked specification and is never edited here. `signoff run` compares the project's copies with the lock only where the lock lies beside the project, as `../shared/lock`; elsewhere that comparison fails and the verdict cannot be PASS.
