# Fitting designs

The wire-load step measures routed net lengths on the designs in this folder. Each design has a folder named after its top module, and the folder contains exactly one Verilog file and one SDC file, both named after it (`alu8/alu8.v` and `alu8/alu8.sdc`). `suvira wlm designs` runs every folder. You can run one design on its own from Python:

```python
import os
from pathlib import Path
from suvira.wlm.flow import run_design

design = run_design(Path("designs/alu8"), Path("build/wlm_runs"), Path(os.environ["PDK_ROOT"]) / "sky130A")
```

The design is mapped by Yosys to sky130_fd_sc_hd at tt_025C_1v80, and is then placed, repaired and globally routed on met1 and met2 by OpenROAD at 40 % utilisation. Everything is kept in the run folder (`build/wlm_runs/alu8`), including both scripts, `synth.log`, `route.log`, the mapped netlist, the routed database, the router's segments (`alu8.segments`) and the net report (`alu8.nets`). A run takes about 3 s.

| Design | Function | Flip-flops | Cells | Nets |
|---|---|---|---|---|
| `counter16` | 16-bit up/down counter with enable and synchronous load | 16 | 130 | 151 |
| `alu8` | 8-bit ALU with registered operands and result | 29 | 217 | 238 |

Cells are counted after `repair_design`, with the tap cells left out (31 in `counter16` and 52 in `alu8`). Both designs are constrained the same way: a 10 ns clock `clk` on port `clk`, and 2 ns of input and output delay on every other port.

## Adding a design

Your Verilog must be readable by Yosys' `read_verilog`, and its top module must have the name of the folder. The SDC must create its clocks on ports, because a net is flagged as a clock when OpenSTA traces it from a clock of the SDC (`sta::find_all_clk_nets`). Bus ports are split into single bits before OpenROAD reads the netlist, so address them with `all_inputs` and `all_outputs` rather than by bus name (`a[*]` fails to parse).

## Lengths

A net's length on each layer is the sum of its wire segments in the global router's own route (`write_global_route_segments`), and vias add nothing. The sums over every net, clock nets included, agree with the router's per-layer totals (table GRT-0278 in `route.log`). Fanout counts a net's sinks, which are the instance input pins and the output ports. A net without a sink would be kept with fanout 0 and no length, although neither design has one.

## counter16

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | clock, rising edge |
| `rst_n` | input | 1 | asynchronous reset, active low |
| `enable` | input | 1 | counts when asserted |
| `up` | input | 1 | counts up when high and down when low |
| `load` | input | 1 | loads `data` on the next edge, ahead of `enable` |
| `data` | input | 16 | value to load |
| `count` | output | 16 | counter register |
| `terminal` | output | 1 | `enable` asserted and `count` at its last value before wrapping (all ones up, zero down) |

## alu8

The operands `a`, `b` and `op` are registered, and the operation is applied to the registered copies. The result and both flags are registered again.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | clock, rising edge |
| `rst_n` | input | 1 | asynchronous reset, active low |
| `a`, `b` | input | 8 | operands |
| `op` | input | 3 | operation |
| `result` | output | 8 | result register |
| `carry` | output | 1 | ninth bit of the operation |
| `zero` | output | 1 | asserted when `result` is zero |

| `op` | Operation | `carry` |
|---|---|---|
| 0 | `a + b` | carry out |
| 1 | `a - b` | borrow (`a < b`) |
| 2 | `a & b` | 0 |
| 3 | `a \| b` | 0 |
| 4 | `a ^ b` | 0 |
| 5 | `a` shifted left by `b[2:0]` | last bit shifted out |
| 6 | `a` shifted right by `b[2:0]`, logical | 0 |
| 7 | `a` shifted right by `b[2:0]`, arithmetic | 0 |
