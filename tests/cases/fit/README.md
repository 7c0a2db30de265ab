# Fit test case

`stack/` is a slice of a real stack run, written by `scripts/fit_cases` from the folder of
`suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack --workers 2`
at commit 8423042 (the run named in `stack/stack.json`). It holds the rows of `samples.csv` for every
single wire and for each layer's minimum pair and bus, and the keys of `stack.json` that the fit reads.
Regenerate it with `scripts/fit_cases build/stack` after a stack run when the stack's output changes.
