# suvira

suvira turns the sky130A back-end stack into per-unit-length wire models (R, ground capacitance Cg and coupling capacitance Cp) for early timing. The values come from the project's own 2-D field solver on a dielectric stack derived from the kit's rules. Each layer's nominal capacitances are gated against Magic's extraction of the same test wires. OpenRCX, with the kit's nominal rules, extracts the same wires too, and its values are printed beside Magic's and gate nothing.

The first five steps are built. `suvira stack` reads the kit, draws the test wires, extracts them with Magic and OpenRCX, derives the dielectric stack, solves every structure at the fit, held-out and paper sample points, and gates each layer against Magic. `suvira fit` fits order-1 and order-2 variation models in dw, dtm and dtox to those solves and judges them at the held-out points. `suvira mc` samples the process on the order-2 models and checks their spread against direct solves at the same samples. `suvira drive` runs five inverter drivers built from kit devices on a single and a coupled line in ngspice at every sign-off corner, at the stack's nominal and held-out points, and holds the far ends of the fit's order-2 polynomials to those of the direct solves. Two one-point checks guard its deck writers, and `suvira kit` holds the `hd` driver to the kit's own tables of sky130_fd_sc_hd__inv_4. `suvira wlm` maps and routes two small designs, fits a wire-load table to their routed lengths, and writes a Liberty `wire_load` group and an OpenROAD `set_layer_rc` file for every wire corner and temperature, each read back by OpenSTA and OpenROAD. It then routes OpenROAD-flow-scripts' `gcd`, which the fit never saw, and sets each net's wire-load capacitance against OpenROAD's global-route estimate. The parts not built yet stand in `signoff/pending`.

## Tools you need

| Tool | Used for |
|---|---|
| Magic 8.3 | extraction of the test wires |
| OpenROAD (OpenRCX, `extract_parasitics`) | the lateral fit (band permittivity and sidewall liner) and the OpenRCX column of the report; placement and global routing in the wire-load step |
| ngspice | the drive step |
| Yosys, OpenSTA (`sta`) | the wire-load step: mapping the designs, and reading back the written Liberty files |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 with `venv` | the package and the packages in `pyproject.toml` |
| Debian's `libsuitesparse-dev` | CHOLMOD, which the solver's scikit-sparse binding is built against |

`PDK_ROOT` must point at the folder that holds `sky130A`.

## Running the stack step

On a machine with the tools above, run from the project's root:

```
scripts/stack
```

It creates the project's virtual environment `.venv` when it is missing (and renews it when `pyproject.toml` changes), and then runs

```
suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack
```

on the default configuration `suvira.toml`. Options you add, such as `--workers 2`, are passed on. The command writes `build/stack/` (report, tables, layouts and tool runs) and prints the sign-off figures last. The folder appears only when every part succeeded. The user guide in `doc/` explains each part, and `reports/stack.md` records the last committed run.

## Running the fit step

```
python -m suvira fit build/stack --out build/fit
```

It reads `build/stack/`, writes `build/fit/` (`model.json`, the report and the figures) and prints the report. `scripts/report_fit` runs it on one core and writes the short report `reports/fit.md`.

## Running the Monte Carlo step

```
python -m suvira mc build/stack --fit build/fit --samples 200 --seed 7 --out build/mc
```

It reads both folders, solves three structures of each kept layer at every sample (about 4 minutes on two cores) and writes `build/mc/` (report, figures, samples and plots). `suvira mc-speed build/stack --fit build/fit` times the polynomial against one direct solve. `scripts/report_mc` runs both and writes the short report `reports/mc.md`.

## Running the drive step

```
python -m suvira drive --devices nfet_01v8,nfet_01v8_lvt,pfet_01v8,pfet_01v8_hvt,nfet_g5v0d10v5,pfet_g5v0d10v5 --wire met2:1500um --stack build/stack --fit build/fit --out build/drive
```

It builds every configured inverter of the named devices, runs it on the met2 single line and minimum pair of the stack at every corner of `[drive]` in `suvira.toml`, at the nominal and held-out points with the directly solved values and with orders 1 and 2 of the fit, and writes `build/drive/` (report, results, plots, figures and every deck with its log). Results are cached by deck in `build/cache/ngspice`. `scripts/report_drive` runs it cold and warm, times one deck, and writes the short report `reports/drive.md`. `python -m suvira kit --out build/kit` runs the `hd` driver against the kit's tables of sky130_fd_sc_hd__inv_4, and `scripts/report_kit` writes `reports/kit.md`.

## Running the wire-load step

```
python -m suvira wlm designs --stack build/stack --fit build/fit --out build/wlm
```

It maps and routes the designs of `designs/` and the held-out `gcd` (read under `$FLOW_HOME`, which must be set), and writes `build/wlm/` with a Liberty file and a Tcl file for each wire corner and temperature, the report, every net's lengths and the tools' logs. `lib/` holds committed samples of the typical files at 25 C, and `scripts/report_wlm` writes `reports/wlm.md`.

## Tests and sign-off

```
scripts/check
```

This sets up `.venv` in the same way, runs the unit tests (`python -m pytest -v tests`), makes `build/stack`, `build/fit` and `build/wlm` (the files that the `[[rebuilt]]` entries compare with the samples in `lib/`, which `signoff` reads before any bench runs), and then runs `signoff run signoff/suvira.toml`, and it fails unless the sign-off's last line is `SIGNOFF PASS` and no accuracy row of the specification stands in `signoff/pending`. The sign-off benches make `build/stack` and `build/fit` once per run and reuse them by a key of their content (`doc/benches.rst`), the Monte Carlo bench samples them into `build/mc`, the drive, line and current benches run `suvira drive` one part each, the kit bench runs `suvira kit`, and the wlm bench runs `suvira wlm`. The wire-load step needs `FLOW_HOME` to point at OpenROAD-flow-scripts' flow folder, where the held-out design gcd lies. Open items, including the layers left out of the models and the parts not built yet, stand in `signoff/pending`. `.ci/run` installs the Debian packages it uses, runs `scripts/check` on a clean clone and prints that list.
