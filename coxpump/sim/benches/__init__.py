"""Benches that feed `make spec`. Each module here defines

    BLOCK = "charge_pump"                     # the block it measures
    def run(quick: bool, view: str) -> list[coxpump.spec.results.Row]

`quick` selects the short form (CI); `view` is "schematic" or "pex". The deck text of
each bench lives in the block's folder, cells/<block>/bench_*.spice; the module only
fills in corners, seeds and the netlist of the chosen view, runs ngspice
(coxpump.sim.ngspice.run) and turns the results into rows whose `parameter` is a row
id of spec/coxpump.yaml. Limits are filled in by the checker, never here.
"""
