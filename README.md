# suvira

suvira turns the sky130A back-end stack into per-unit-length wire models (R, C and coupling Cp) for early timing. Each model is checked against Magic's extraction, against OpenRCX with the kit's rules, and against the project's own 2-D field solver, and will be written as Liberty `wire_load` groups and OpenROAD `set_layer_rc` files.

The first step, `suvira stack`, is built. It reads the kit, draws the test wires, extracts them with Magic and OpenRCX, derives the dielectric stack, solves every structure at the fit and held-out sample points, and gates each layer against Magic. The later steps (fit, Monte Carlo, drive and wire-load models) are listed in `signoff/pending` until they are built.

## Tools you need

| Tool | Used for |
|---|---|
| Magic 8.3 | extraction of the test wires |
| OpenROAD (OpenRCX, `extract_parasitics`) | the second reference and the lateral permittivity |
| ngspice | the drive step (not built yet) |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 with the packages in `pyproject.toml` | the package itself |

`PDK_ROOT` must point at the folder that holds `sky130A`. `.ci/run` installs the Python packages and the Debian packages it uses into a clean machine, and stops with a message when a tool above is missing.

## Running the stack step

```
pip install ".[test]"
suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack
```

The command reads `suvira.toml`, writes `build/stack/` (report, tables, layouts and tool runs) and prints the sign-off figures last. The folder appears only when every part succeeded. The user guide in `doc/` explains each part, and `reports/stack.md` records the last committed run.

## Tests and sign-off

```
scripts/check
```

This runs the unit tests (`python -m pytest -v tests`) and then `signoff run signoff/suvira.toml`, and it fails unless the sign-off's last line is `SIGNOFF PASS`. Open items, including the layers left out of the models and the parts not built yet, stand in `signoff/pending`. `.ci/run` runs the same command on a clean clone and prints that list.
