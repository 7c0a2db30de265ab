# Bench commands shared by the sign-off benches
# Sourced by scripts/bench_stack and scripts/bench_fit

STACK_COMMAND=(python -m suvira stack --pdk sky130A --layers li1,met1,met2,met3
               --vary "w,tm,tox=-20%..+20%" --out build/stack)
