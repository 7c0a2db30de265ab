# Reference values

`magic_nominal.csv` and `openrcx_nominal.csv` are copies of `magic.csv` and `openrcx.csv` from a run of `suvira stack --out build/stack` on this project. The Magic and OpenRCX values depend only on the kit and the layouts, so the tests in `tests/test_lateral.py` read them here instead of running both tools again.

To refresh them, run the stack step and copy the two files over these.
