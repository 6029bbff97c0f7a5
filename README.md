# NECMA

NECMA generates SKY130 current-steering DAC arrays from a resolution and a unit current. Its first block is dac6, a 6-bit binary-weighted DAC with one extra LSB reference cell for self-measurement. The generators read one design record (`designs/dac6.toml`) and write the layout (GDS, drawn with klayout.db on the kit's layers) and the schematic SPICE of every cell.

## Commands

```
make dac      # builds the views of the default design dac6 under build/
make check    # runs the unit tests, then signoff run signoff/dac6.toml
```

Both set up the Python environment (`.venv`, Python 3.11, numpy and klayout from PyPI) on a fresh machine. CI runs `.ci/run`, which calls `make check` and prints `signoff/pending` at the end.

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
| signoff/ | signoff configuration, the locked limits and the pending list |
| doc/ | reference manual and design review table |
| studies/ | scripts behind figures quoted in the documents |
| tests/ | unit tests, their inputs in tests/cases/ |

`signoff/dac6.limits.toml` is a copy of the locked specification and is never edited here.
