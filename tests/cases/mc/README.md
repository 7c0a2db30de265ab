# Monte Carlo test case

`stack/` and `fit/` are a slice of real stack and fit runs, written by `scripts/mc_cases` from `build/stack`
and `build/fit`. Do not edit them. They record these runs:

| Folder | Commit | Command |
|---|---|---|
| `build/stack` | b68a5d1037b2 | `suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack` |
| `build/fit` | 5fe6b92a2ad1 | `suvira fit build/stack --out build/fit` |

The slice holds one layer (met1) and the three structures that the Monte Carlo step samples on it:
`met1_single_w1`, `met1_pair_w1_s1`, `met1_bus`. `stack/samples.csv` holds their rows, and `stack/stack.json` is
whole except that `layers` names met1 alone and `left_out` is empty. `fit/model.json` is whole except that
`models` holds only the entries of those structures. Both keys are kept, so the fit still matches the stack.

Regenerate the case after a stack or fit run when their output changes:

    scripts/mc_cases build/stack build/fit
