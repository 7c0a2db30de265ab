# Test-wire layouts

The files in this folder are generated. Do not edit them. Regenerate them with:

    python -m suvira layouts --out tests/cases/stack

Each file holds one structure at one length (`STRUCTURE_L100.mag` and
`STRUCTURE_L200.mag`), drawn on the sky130A Magic grid over bare substrate.
The wires run along y and are labelled `w0`, `w1` and so on from left to right.
