# Session 10 (issue 26): the scripts behind the report's investigation figures

Run from the repository root with the project's venv, e.g.
`.venv/bin/python cells/charge_pump/session10/indep.py A_2n_10R edge=2n rser=10`. Each writes
its runs under `build/` (one folder per run, the project's ngspice runner). They are not part
of `make` or `make test`: the rows' own figures come from `make spec`; these reproduce the
comparisons in `cells/charge_pump/report.md`, session 10.

| script | what | report table |
|---|---|---|
| `indep.py` | independent power-up bench (deck written here): state 00 or 11 from 0 V, CL with a chosen series R, clock edge, corner | "Which input power is right", power-up rows |
| `held_long.py` | the held bench's measuring deck run long (steady state of the old two-step bench) | same table, "run to 152 us / 82 us" rows |
| `proj_state.py` | the project's two-step held run (run_state) with a chosen series R | same table, "held bench" rows |
| `noise_trap.py` | the 1 uA figures at typical under trap against gear-2 | the list's noise of vce_state11, input_power_ratio, power_equal_output |
| `worst_full.py` | the restored rows at the last full run's worst corners (the spec's own chains, full form) | "The restored rows at the last full run's worst corners" |

The helper's first runs of indep.py, held_long.py and proj_state.py were made before the
benches' 10 ohm change, from a clone of a677961; proj_state.py and held_long.py fill the
project's templates, so with today's templates they run the 10 ohm bench.
