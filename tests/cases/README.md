# tests/cases: test inputs the project writes itself

| file | what | read by |
|---|---|---|
| `primitive_sweeps.yaml` | the generator parameters each primitive is laid out at for its DRC and LVS tests | `tests/_primitives_common.py` (`cases(cell)`) |

Files that come from elsewhere are in `tests/fixtures/`.
