# tests/cases: test inputs the project writes itself

| file | what | read by |
|---|---|---|
| `primitive_sweeps.yaml` | the generator parameters each primitive is laid out at for its DRC and LVS tests | `tests/_primitives_common.py` (`cases(cell)`) |
| `antenna_faults.yaml` | the planted antenna straps (ratio to the gate area) and the antenna rules the kit deck must report for each | `tests/test_antenna.py` |

Files that come from elsewhere are in `tests/fixtures/`.
