# Open shortfalls: measured, diagnosed, not yet fixed. `make test` (spec --known) lets
# exactly these rows fail and nothing else; a row listed here that passes everywhere
# fails the run until it is removed. The limits are untouched (spec/coxpump.yaml) and the
# report still prints FAIL with the margin. Each entry: the cause found and the fix in view.
# Empty since session 5: the last entry, device_voltage_margin at ff/-40 C/1.32 V (-0.033 V),
# was the start-up bench's loose tolerance (reltol 2e-3), not the pump: at reltol 1e-4 the
# same netlist gives +0.025 V there (cells/charge_pump/report.md, session 5).
shortfalls: {}
