# tests/cases: test inputs the project writes itself

| file | what | read by |
|---|---|---|
| `primitive_sweeps.yaml` | the generator parameters each primitive is laid out at for its DRC and LVS tests | `tests/_primitives_common.py` (`cases(cell)`) |
| `antenna_faults.yaml` | the planted antenna straps (ratio to the gate area) and the antenna rules the kit deck must report for each | `tests/test_antenna.py` |
| `spec_eased_limit.patch`, `spec_eased_load.patch` | deliberate test bugs: the load row's limit eased to 0.99 uA; vce_state11 measured at 0.2 uA (applied to a copy of spec/coxpump.yaml by coxpump.patchfile) | `tests/test_spec_table.py` |
| `shortfalls_one_open.yaml`, `shortfalls_out_of_reach_only.yaml`, `shortfalls_empty.yaml` | shortfall lists for `make release-check`: one open entry (must fail) and its twins (pass) | `tests/test_sow_items.py` |
| `shortfalls_out_of_reach_two_attempts.yaml`, `shortfalls_out_of_reach_no_analysis.yaml` | an out-of-reach entry without its three attempts or its analysis (must be refused) | `tests/test_sow_items.py` |

Files that come from elsewhere are in `tests/fixtures/`.
