# coxpump

On a fresh machine (with `$PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`):

    make          # main job: set-up, generate every layout, DRC, LVS, extraction, every bench, spec check, views, datasheet
    make test     # the tests: the CI check in its short form (what .ci/run calls)

`make release-check` fails while the one list of what is not met or not built
(`spec/known_shortfalls.yaml`) holds an entry that is not out of reach; today it fails (see
"What is not met or not built").

coxpump is a library of grid-placed layout primitives for the IHP SG13G2 130 nm kit
(1.2 V CMOS) and the low-power blocks built from them: first a reconfigurable dual-branch
cross-coupled charge pump (2 stages at full clock for start-up, 4 stages at half clock in
steady state) for the write supply of a small data-logging memory, with its clock sources.

The contract is the client's statement of work (in `../shared/reference/`, whose README is
the index); the fixed names are in the team's conventions notes in `../shared/notes/`.
`make help` lists every target.

## Where things are
| path | what |
|---|---|
| `coxpump/tech` | SG13G2 layer map, grids, PCell devices, GDS writing (laygo2 tech package) |
| `coxpump/primitives` | one layout primitive per file |
| `coxpump/blocks` | blocks made of primitives |
| `coxpump/verify` | DRC, LVS, extraction runners, guard-ring check, planted-fault runner |
| `coxpump/sim` | ngspice runner, corners, benches for `make spec` |
| `coxpump/sizing` | hand analysis (milestone 1) |
| `coxpump/spec` | spec check and report |
| `coxpump/faults` | planted faults (`make faults`) |
| `cells/<name>/` | per cell: xschem schematic and symbol, ngspice benches, short report |
| `spec/coxpump.yaml` | the specification table: each row of the statement of work's Specification with its own figure as the limit and its own load as the condition; designer's rows marked as added, beside |
| `spec/known_shortfalls.yaml` | the one list of what is not met or not built (failing figures, items not built, out of reach) |
| `spec/sow_items.yaml` | every item of the statement of work mapped to the test or bench that shows it, or to its list entry |
| `rtl/` | the control counter (Verilog) |
| `docs/` | milestone 1, spec report, datasheet |
| `tests/` | pytest; `tests/cases` inputs the project writes, `tests/fixtures` files from elsewhere |

Everything generated goes under `build/` (ignored): GDS, raw files, extraction, run folders.

## Packages
Python dependencies are installed by `make` into `.venv` from PyPI: laygo2 0.6.9 (and the
numpy, PyYAML and matplotlib it imports without declaring), klayout, pytest, pytest-xdist
(`make test` runs pytest's files on the cores there are), psutil.

## Layout and verification (coxpump/tech, coxpump/layout.py, coxpump/verify)
- `make layout|drc|lvs|pex|netlist CELL=name`; `make verify` runs them on every cell that has
  a generator and a schematic. The generator protocol (module, `DEFAULT`, `generate`,
  `check_params`, `schematic_params`) is in the docstring of `coxpump/layout.py`.
- Tech: the layer map is read from the kit's `sg13g2.lyp`/`.map`, rule values from the DRC
  deck's `sg13g2_tech_default.json`; grid pitches are derived from them in `coxpump/tech/grids.py`.
  Devices are the kit's SG13_dev PCells run in-process (PyPI klayout), cached in `build/pcell/`:
  one PCell at a time per process (threads making them at once cached a wrong cell), and the
  first process to make a device writes its file for all (`coxpump/tech/pcell.py`).
- Taps: the ptap1/ntap1 PCells are placed as plain ties (their `sub!`/`well` text left out),
  so transistor bulks are the supply nets (NMOS B=vss, PMOS B=vdd) and schematics carry no
  tap devices; with the text, the kit LVS deck extracts a two-terminal tap device. One tie
  is such a device on purpose: the isolated well's n-ring (`cross_coupled_pair`, so every
  `pump_stage`) has the text `well` on its NWell ring, so the deck extracts the n+ contact
  ring as an ntap1 (TIE = nring, vout in the stage; WELL = the NWell ring) and the
  schematics carry it as R1 (kit ntap1 symbol: w, l = the rectangle with the tie's area and
  perimeter, which the deck compares all but exactly; the instance's LVS format uses Tcl
  `expr`, as xschem's `ev` rounds to 4 digits). Without it the ring's net had no device and
  the deck purged it (a ring tied to nothing passed). `coxpump/tech/taps.py`,
  `coxpump/faults/well.py`. The pair's substrate strip (vss) is still compared only in the
  blocks, and the isolbox itself only simulated (D1, lvs_ignore: why, in the pair's docstring).
- Sized netlists: `netlist(cell, params=...)` writes a copy of the schematic with the sizes
  the generator's `schematic_params()` gives, under `build/netlist/<cell>@<hash>/`.
- Parallel runs: the kit's PCell library, when it loads, writes some of its modules at fixed
  names in the temp folder and deletes them, so runs sharing a temp folder raced (three `make pex`
  at once failed). Each load (`coxpump/tech/pcell.py`) and each tool run (`env.tool_env()`) gets a
  short temp folder of its own under /tmp (`env.private_tmpdir()`, short for Yosys' abc, removed
  when the process exits); `tests/test_parallel_kit_load.py` starts three loads at once.
- Results of DRC, LVS and extraction are kept in `build/cache/` (`coxpump/verify/cache.py`),
  keyed by the content of everything they depend on: the GDS (so the generator's parameters and
  the source files that drew it), the netlist, the runner's options and source, and every file
  of the kit's deck folder. Within one CI run pytest, `make spec`, `make faults` and `make verify`
  each read a result once it is made; a planted fault is another GDS and runs the deck itself.
  A run folder filled from the store holds `cached.txt` naming the result and where it was made.
- DRC runs the full kit deck with `--antenna` on every cell (the kit's runner leaves the antenna
  rules out unless asked) and `--no_density` (density and fill are a finished tile's rules); the
  antenna results are merged into the run's one results database and counted with the rest.
  LVS reads the deck's Outcome (run_lvs.py exits 0 on a mismatch), strict ports; a deck PASS is
  then held again device pair by device pair from its database (`coxpump/verify/lvs.py`
  `device_problems`): every primary size within half a grid step and each MOS finger count equal
  to the schematic's ng x m (the deck never reads `ng`: it passes ng=1 against ng=2 at equal W).
  The differences are listed in `build/lvs/<cell>/devices.txt`.
- Batch DRC (`coxpump/verify/drc_batch.py`, `drc_batch(variants, cell, tag)`): a kit deck
  run costs about 20 s of one core on any cell, mostly start-up and per-rule overhead, so
  the primitives' size sweeps (`tests/cases/primitive_sweeps.yaml`) are checked one run
  per primitive: every case's layout placed side by side under one new top cell, 200 um of
  empty field between any two (more than any distance a rule measures), cells renamed
  `<case>__<cell>` so no two cases share one, offsets in whole micrometres, the same deck
  options as `drc()` (antenna on, density off), the batch kept below the extent at which
  the deck switches to tiles. Each marker of the results database is taken to top
  coordinates (deep mode reports it in its subcell, placed by the cell's references) and
  counted for the case whose bounding box, grown by half the gap, holds it; a marker that
  no case holds counts against every case of the batch (listed in `outside.txt`). A case
  that draws a layer the deck's whole-chip rules read (seal ring, bump/pillar pads, HBT
  emitters) is refused. Run folder `build/drc/<tag>/`: the batch GDS, the deck's outputs,
  `markers.txt` and one `variants/<case>.txt` per case; cached like `drc()`. Each case's
  test still asserts its own count (a module fixture runs the batch once). LVS stays one
  run per case: the kit deck checks ports (strict mode) on the top cell only, and in one
  layout all cases' substrates are one net. Checked once when it was built, outside CI (a
  scratch script in a clone at commit 974207c, not kept): eight planted layouts (antenna straps past and inside Ant.b, one of them rotated
  one cell down; Metal1 width and space; MIM.e; TM1.b; a lone n+ Activ for LU.b) gave the
  same per-rule counts in one batch as each alone; `tests/test_drc_batch.py` plants errors
  in the first and last case (top cell and subcell) and holds one against its own run.
  Measured one run at a time on one core (CPU time of the deck runs, the sweep test files
  with `pytest` at 1fa6b18 and at ab219f5): the sweeps' DRC took 18 runs and 350 s before,
  5 runs and 145 s with the batch. The six blocks that are cells (counter, clock_reducer,
  pump_stage, both oscillators, clock_source) are checked the same way, one run for the six
  (`tests/_blocks_common.py`); the finished tiles run alone with density.
- Gates at their edge (`coxpump/faults/layout_edges.py`, run by `make faults` and
  `tests/test_layout_edges.py`): Metal1 space, MIM-to-pad space (MIM.e on a test cap; TM1.b on
  `mim_array`, where the kit cmim's plate makes TM1.b the binding rule), one finger 5 nm wider,
  the finger count, a 5 nm guard-ring gap and a 0.0601 mm2 core area are each caught one step
  past the limit, and each twin at the limit passes (`TWIN name: passes ...`).
- Extraction (`make pex`, the benches' pex view): the kit's LVS deck extracts the devices as drawn
  (W, L, AS/AD/PS/PD, MIM w/l, rppd length); `coxpump/verify/pex.py` adds each net's wiring
  capacitance to substrate (area and perimeter on GatPoly..TopMetal2 times IHP's per-layer
  figures): C only, no wire R, no net-to-net coupling. Kit std cells stay calls of the kit's
  SPICE. klayout-pex (below) is kept for small primitives: its bundled LVS fails on the blocks.
- klayout-pex 0.6.12 (2.5D engine, RC) in its own Python 3.12 venv `.pex-venv`,
  made by `make pex-venv` (part of `make` and `make test`); `PEX_PYTHON=...` overrides the
  interpreter. psutil is installed because the kit's PCell library imports it.

## Blocks laid out (coxpump/blocks)
- `pump_stage` (cross_coupled_pair under the gap between its two MIMs), `clock_reducer`
  (std cells + switches under its two MIMs, p+ guard ring), `counter` (Yosys netlist),
  `charge_pump` (the core: stages, drivers, bypass switch and HV level shifter, glue logic,
  counter cells, reducer in its ring), `coxpump_top` (clock_source + charge_pump).
- Cells with kit standard cells (`blocks/_pnr.py`: row placer, Metal2 stubs, Metal3 channel
  tracks, Metal4 spines) keep them as instances copied from `$PDK_ROOT` at run time; their
  generators give `lvs_netlist()` (schematic CDL + the kit's standard-cell CDL) and
  `LVS_DEEP` (the kit deck in deep mode: in flat mode the std cells' pin labels join nets).
- Finished tiles (`charge_pump`, `coxpump_top`): `finished_tile()` adds fill
  (`blocks/_fill.py`; the kit's filler macros change nothing in batch mode here) and
  `make drc CELL=...` checks that tile on the full deck including density.
- Antenna: the input ports of the clock sources that reach only gates (`en`; `en` and `sel`
  of `clock_source`) carry the kit's antenna diode `dpantenna` (0.48 x 0.48 um, the PCell's
  smallest) in the schematic; the oscillators' row builder places it like a MOS, in its own
  n-well tied to vdd. (The n+ `dantenna` is not used: its ngspice model stalls the transient
  from 85 C up.)
- `make picture` writes `build/views/<top>.png` with the kit's layer properties.
- The pump core's area row (`core_area`) is the prBoundary of `charge_pump`
  (`coxpump/sim/benches/core_area.py`).

## Specification and its state
- `spec/coxpump.yaml` is the table. Every row of the statement of work's Specification keeps
  its own wording (`sow`), its own figure as the limit and, for the pump, its own load (20 pF,
  1 uA) as the measuring condition (`conditions.load_f`, `load_a`), in both states where the
  row says so (statement of work, Specification). A limit is never eased: the table check
  (`coxpump/sizing/spec_table.py`, run by `make sizing`, `make spec` and the tests) refuses
  any other figure, and `tests/test_spec_table.py` holds every row against the statement of
  work's text, with planted eased limits and loads (`tests/cases/spec_eased_*.patch`) that
  must fail. Where the design wants a figure at another condition, that is a designer's row,
  marked `added`, beside the Specification's row and never instead of it: `vce_state11_hold`
  (state 11 at the 0.2 uA hold load), `input_power_ratio_noload` (no dc load),
  `power_equal_output` (the "at equal output" condition of `input_power_ratio`, which passes
  only where it passes), `reducer_half_level`, `device_voltage_margin`, `clock_select`.
  `make spec` runs every bench and exits non-zero on any failing row; `docs/spec_report.md` and `build/spec_results.csv` say what was measured.
- The checker (`coxpump/spec/run.py`) fails the run on: a figure outside its limit (a NaN, an
  aborted run, always fails); a row no bench reported; a measured row without a figure at one
  of the corners its form requires (COVERAGE: `corners.quick` of the table or the row's own
  `quick_corners`, and its Monte Carlo seeds); and a figure whose decks do not run at what the
  table says (AUDIT, `coxpump/spec/audit.py`: every row carries the decks that produced it, and
  each is read as ngspice ran it: template named on its first line = the row's `bench`, kit
  corner sections, `.temp`, supply, clock period, load capacitance and load current).
  Corners, temperatures, supplies, loads and the clock are read from the table by the benches
  (`coxpump/sim/corners.py`, `pump_bench.design()`), never typed again.
  `tests/test_spec_edges.py` puts every limit at its edge (passes) and one float step past it
  (fails), each required corner and seed missing, each audited condition off the table, and
  the shortfall list's scope; `tests/test_spec_vs_benches.py` runs every bench module of both
  forms with a stand-in ngspice and audits all the decks it writes, and holds the short form's
  corners against the worst corners of the last full run (`docs/spec_report_full.md`, written
  by `make spec` without QUICK).
- `spec/known_shortfalls.yaml` is the one list of what is not met or not built (format in
  `coxpump/spec/shortfalls.py`). Kind `fails`: a failing figure; kind `not_built`: an item of
  the statement of work not yet built (`spec/sow_items.yaml` maps every item, requirements
  1-5, each Specification row, each acceptance bench, Monte Carlo, post-extraction, each
  planted fault, the CI check's parts, phase 2, hand-over views, to the test or bench that
  shows it, or to its entry here, or says why it does not apply; `tests/test_sow_items.py`
  fails an item with none); kind `out_of_reach`: a failing figure with its analysis (title,
  section, numbers) and three recorded attempts, printed as unmet with its best figure. For a
  failing figure: per row the view, each corner where it fails with the worst
  value measured there, the run-to-run noise of the figure (and how it was measured) and the
  diagnosed cause. `make test` passes it to the checker: a listed row may fail only at a listed
  corner and no worse than its listed value by more than the noise (a run without a figure only
  where the list says `.nan`, with its cause); a failure anywhere else, or a listed corner that
  passes again, fails CI. The short form's corners hold each row's worst corner of the last full
  run (`docs/spec_report_full.md`; a corner without a figure counts as the worst). `make test` prints the whole list (row or item, kind,
  corners, worst or best value, limit, the statement of work's figure, noise, cause) at its
  end on every run; `make release-check` fails while it holds an entry that is not out of
  reach. A planted fault caught by a spec row names the row and corner, and its twin runs the
  intact design through the same check there (it must pass): a row the intact design already
  fails proves nothing (`tests/test_sow_items.py`). The limits are not
  moved and the report still prints FAIL with the margin.
- Start-up bench: power-up from a discharged output (VDD ramped 0 -> VDD in 100 ns at t = 0,
  ideal clock from 1 us, t90 from the clock start), load and clock read from spec/coxpump.yaml
  `design` (20 pF with a 10 ohm ESR, a sink of the write/hold current that cannot pull vout
  below ground); the load rows are measured in the run, and tests/test_pump_crosscheck.py
  checks t90, ripple, VCE00, the device margin and both load rows a second way (report,
  session 8).
- Start-up bench: both forms switch at the design's counter count (TC = 48) with a 10 ns time
  step. A shorter count for the short form was measured and not taken (VCE00, t90 and the
  device margin move well past what TC = 48 reads; TC 24 would have hidden the known margin
  shortfall); 10 ns is the largest step that agrees with a 5 ns reference at every corner tried
  (20-80 ns abort at ff cold), and a test re-measures that agreement at typical. Tables in
  `cells/charge_pump/report.md` (session 6).
- Start-up bench: the state change is made by the pins at the counter's expiry time, and the
  numerical setting (reltol 1e-4) falls back (trap, backward Euler, gear) only when ngspice aborts; why, in
  `cells/charge_pump/report.md`. Held states (power, reducer level, VCE of state 11 at 1 uA) are
  reached by forcing vout through 10 ohm and moving the forcing level until the pump delivers
  the load current (1 uA within 2 %, or no current within 5 nA), then a direct run with the
  20 pF (10 ohm ESR) and the load measures them (`pump_bench.run_at_load`), under gear-2 at
  reltol 1e-5. The 1 kohm that the held benches had in series with the load choked the pump's
  edge currents and read the input power 17 % low (`cells/charge_pump/report.md`, session 10).
- State 11 at the hold load: the load line's VCE is the pump's steady figure (a 300 µs direct
  transient settles 0.12 points above it, from above and below; no slow mode); the input power
  is the charge drawn from VDD (the power bench's integrator: avg i(VDD) under gear-2 reads 2 %
  low). Cross-checked at typical by `tests/test_pump_state_crosscheck.py`; numbers in
  `cells/charge_pump/report.md` (session 8). The benches' hold load and clock come from
  `spec/coxpump.yaml` `design:`.
- Oscillator benches (`cells/<osc>/bench_freq.spice`, `cells/clock_source/bench_duty.spice`):
  each cell runs at its own rows' short-form corners (and clock_select's); the supply current
  is the charge drawn from VDD over whole periods (a charge integrator read at the bounding
  rises: AVG i(Vdd) skipped part of the edge spike and read up to 4 % low); `rshunt` 1e12 ohm
  lets the operating point converge (clock_source gave NaN at 36 cold tt/ss corners); a run
  that ends with too few periods runs again three times longer, so a slow oscillator gives a
  failing figure, not none. `tests/test_osc_crosscheck.py` measures frequency, duty, current
  and clock_select a second way from each deck's waveform.
- Hand-over views: `make views` builds the Verilog-A model (`cells/charge_pump/charge_pump_model.va`,
  OpenVAF, checked in ngspice against its closed form) and writes `views/lef/*.lef`.

## CI, run time and the workplace rules
- `.ci/run` installs what the project uses (the Debian packages it lists, after one
  `apt-get update`: none today, the tools and the kit come with the machine; the two Python
  venvs from PyPI), prints every tool's version, then runs `make test`. It passes with `HOME`
  pointing at an empty folder (xschem's `~/.xschem` is made before its first start, its undo
  buffer kept in memory).
- `make test` runs, side by side from one moment and sharing the cores, pytest's files
  (pytest-xdist, `-n $(nproc)`, one file per worker at a time, the longest files first:
  `tests/conftest.py`), `make spec QUICK=1` and `make faults` (their output goes to
  `build/make_test/*.log` and is printed after pytest's); then it prints the shortfall list
  and a table of where its time went (`coxpump/timing.py`: set-up, pytest, spec, faults, the
  whole run, the tool runs per tool and the ten longest runs). pytest prints its 25 longest
  tests; `make spec` prints a first line with the number of bench jobs and then one line per
  finished job (`[k/N] charge_pump startup <corner>: t90 <us>, VCE00 <%>, margin <V> (<job s>;
  <min> in, ~<min> left)`, `coxpump/spec/progress.py`; the time left is a linear estimate from
  the jobs done, high at first since the longest jobs start first); `make faults` the time of
  each fault.
- One run per input: ngspice runs are kept in `build/cache/` like DRC, LVS and extraction
  results (`coxpump/sim/ngspice.py`): keyed by the deck text, every file it includes by path
  (recursively), the kit's simulation folders, the `.spiceinit` and the ngspice binary. A
  caller holds the key's lock (`cache.exclusive`, an flock under `build/cache/.locks/`) from
  its look-up to its store, so a second process or thread that wants the same result
  meanwhile (pytest's other worker, `make spec` beside pytest) waits and reads it back: the
  typical-corner runs of the cross-check tests are the short spec's runs. Every run and
  every read-back goes into the run journal `build/timing/runs.tsv`; `make test` fails if one
  input ran twice in it (`tests/test_run_once.py` shows two processes asking for one deck at
  once: one run, one read). A test that stands a fake in for ngspice neither fills nor reads
  the store.
- Cores: one ngspice thread per run (`set num_threads=1` in every run folder's `.spiceinit`,
  and `OMP_NUM_THREADS=1`), and never more tool processes at once (ngspice, the DRC, LVS and
  extraction decks) than the cores this process may use (`os.sched_getaffinity`, so
  `taskset -c 0,1` and a 2-core machine give the same schedule), counted over every process
  of the build: a tool runs inside one of `cores()` slots, flocks on `build/slots/<i>`
  (`coxpump.env.slot`). Before, every run started two OpenMP threads and eight runs shared
  two cores: a 3 s oscillator run took 300-440 s.
- Files that several processes of the build write (a cell's GDS, a sized schematic, the
  counter's netlist, an extracted netlist) are written aside and renamed into place, or made
  under a lock (`env.write_atomic`, `env.copy_atomic`, `env.build_lock`).
- No limit in seconds anywhere: a transient is bounded by its stop time and step, iterations by
  count. One run folder per run: a folder refuses a second, different deck within a process.
  `tests/test_workplace_rules.py` holds all three (a grep, a real run folder, every bench of
  both forms run with a stand-in ngspice).
- Test inputs the project writes are in `tests/cases/`, files from elsewhere in `tests/fixtures/`.
