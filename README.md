# Wake-up timer

An always-on wake-up timer hard macro for SKY130 (sky130A), for the ship and
sleep modes of a power-management chip. It delivers a 10.00 ms tick from the
1.8 V always-on rail, from a five-stage leakage-charged ring in the
multi-stage gate-leakage timer style, and is trimmed in production for period
and temperature coefficient. Every analog block is a hand-written SPICE
subcircuit, and the trim engine is SystemVerilog.

## Block diagram

```
             tc[3:0]  rng[2:0]  fc[6:0]                 (pins, held by fuses)
                |        |         |
        +-------v--------v---------v---------------------------+
        | ring                                                 |
        |  ring_bias   ring_decode                             |
        |  stage 0 -> stage 1 -> stage 2 -> stage 3 -> stage 4 |
        |  native stacks + off-PMOS segments -> node x -> MIM  |
        |  array -> starved threshold inverter -> boost, trip  |
        +----+-------------------------------------------+-----+
     trip[4:0]|                                    en[4:0]|
        +-----v-------------------------------------------+-----+
        | handoff: five set-reset latches, empty-ring restart   |
        +-----^---------------------------------------------+---+
              | por                                    en4  |
        +-----+-----+                                 +-----v-----+
        | startup   |                                 | outbuf    |---> tick
        +-----------+                                 +-----------+

  trim_engine (sky130_fd_sc_hd): clk_ref 10 kHz, tick -> rng[2:0], fc[6:0], done, fail
```

One stage charges at a time. Its node rises on the leakage of native
nfet_03v3_nvt stacks (gate on source) and off pfet_01v8 segments until a
starved threshold inverter trips, the boost drives the node to the rail, and
the next stage is released while this one is discharged. The tick rises when
stage 4 starts charging, so one period is five stage times.

## Results

The figures below come from the clean-clone CI run of 2026-12-25 on commit
c28ed37, on two cores (`taskset -c 0,1 bash .ci/run`, empty HOME, CI=true);
`signoff sim` of each bench at every corner on the same ring gave the same
figures. The jitter row comes from `signoff sim` of the jitter bench at every
corner on commit cf8e2b4, which corrected the ramp's end. signoff judges every row at every corner it names and every planted
fault. The ring is simulated as
Magic's extraction of layout/ring.py; the handoff, start-up and output buffer
are schematics. The trim rows are taken at 27 C and 1.8 V at each process
corner, the other rows at each corner's own conditions (tt, sf and fs at
27 C and 1.8 V, ss_cold at 0 C and 1.71 V, ff_hot at 70 C and 1.89 V).
doc/datasheet.rst gives every figure at every corner. Only SIGNOFF PASS is
signed off.

| Row | Limit | Figure | View | Source |
|---|---|---|---|---|
| function_typical | at most 4 % | 0.44 %, tt (rng 2, fc 109) | extracted | trim bench |
| period_trimmed | at most 4 % | 0.13 to 0.51 % over the five corners, each search in 12 periods, engine fail low | extracted | trim bench |
| core_current | at most 10 nA | 4.79 nA at tt, at the codes trimmed there | extracted | current bench |
| drift | at most 1500 ppm/C | 22,820 (sf) to 46,527 (fs) ppm/C, not met; out of reach after three recorded attempts | extracted | trim bench |
| supply_change | at most 12 % | 0.27 to 1.00 % | extracted | trim bench |
| charge_per_cycle | at least 300 fC | 2904 (ss_cold) to 8144 fC | extracted | trim bench |
| array_span | at least 8 | 11.0 to 11.9 | extracted | array bench |
| startup_one_hot | exactly 1 | 1 at every corner | extracted | startup bench |
| startup_first_tick | at most 2 periods | 0.60 (ss_cold) to 1.45 (ff_hot) | extracted | startup bench |
| jitter (estimate) | at most 500 ppm | 234 (fs) to 392 (tt) ppm, at the trimmed codes, record of 1000 periods | extracted | jitter bench |
| stage_mismatch | reported | sigma/mean 15.3 % over 20 samples, tt | extracted | stage bench |
| model_agreement | at most 3 % | 0.34 (fs) to 0.97 % (ff_hot) over six points, tc 15 among them | model against extracted | model bench |
| logic_bench | 0 failures | 0 (122 cases) | RTL on the model | logic bench |
| logic_reset | 0 unknown outputs | 0 | RTL | logic bench |
| logic_route | 0 violations | 0 | routed engine | flow bench |
| logic_setup_slack | at least 0 ns | 16.94 ns (the 20 ns bound into the tick-clocked register; slow, 5 % derate) | routed engine | flow bench |
| logic_hold_slack | at least 0 ns | 0.21 ns (fast, 5 % derate) | routed engine | flow bench |
| trip_supply_slope (own row) | within 0.08 V/V | 0 to -0.028 V/V | extracted | unit bench |
| array_dnl (own row) | at most 1 LSB | 0.41 (ss_cold) to 0.75 LSB (ff_hot) | extracted | array bench |

The ring is drawn by layout/ring.py (836 by 211 um, ring.area_um2 175,860
in signoff/ring.toml, CI run on c28ed37), DRC and LVS clean. The model's
Allan deviation at tt is 293 to 339 ppm from 1 s to 1 hour with the
temperature held (model figure, doc/allan.rst), and the production trim met
4 % at every corner (doc/production_trim.rst).

## Commands

The project needs the `signoff` command, ngspice with its XSPICE code models
and d_cosim, Icarus Verilog with its ngspice VPI module, OpenROAD, Yosys and
OpenROAD-flow-scripts (`FLOW_HOME`), Python 3 with pytest (and matplotlib
for the plots), the KLayout Python module (`$PYTHON_EXE`), and the sky130A
PDK under `PDK_ROOT`. `signoff` is the project's sign-off: only a last line
of SIGNOFF PASS is signed off.

    make trim     # main job at tt: TC sweep, on-chip search, box, supply sweep
    make test     # measurement tests, then signoff run on both configurations

`make trim` prints the TC, range and frequency codes it chose, the engine's
fail flag, the number of periods that the search took and the trimmed tick
period. Under `signoff run` every bench runs one simulation at a time, since
signoff already runs a job a core; `make trim` runs up to as many as the
cores it is given (`BENCH_SIMULATIONS`, which changes no deck and no figure).
On commit c28ed37, alone on eight cores, it took 13 minutes 53 seconds
against its 10-minute aim, and chose tc 0, rng 2 and fc 109 at tt in 12
periods, 0.4361 % from 10.00 ms, as in CI. It ends with an error, because
`signoff sim` exits with 1 on the missed drift row.

The clean-clone CI run on commit c28ed37 on two cores (`taskset -c 0,1 bash
.ci/run`, empty HOME, CI=true, one simulation a job) passed (.ci/run exit 0)
in 111 minutes 14 seconds and 214 CPU minutes (`times`), over the aims of
110 minutes and 160 CPU minutes and within the 120 minutes that a two-core
CI machine allows. Other jobs ran on the machine's six other cores beside it.
The trim and model benches hold most of its CPU time (doc/run_cost.rst;
signoff/pending). Its last lines:

    PASS  faults       3 of 3 items passed, 824 s
    SIGNOFF OPEN timer (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    ...
    PASS  faults       1 of 1 items passed, 4 s
    figures: ring.area_um2=1.7586e+05
    SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals

    make release  # signoff run --release on both configurations

`make release` was last run on commit 79a38c7, before the threshold inverter
slices of doc/failures.rst 50, and ended with the same two verdicts.

The timer is OPEN only on the spec check's drift row, which stands on
signoff/pending as out of reach with its three recorded attempts; every
other row was met and all three planted faults were caught. The ring is
signed off.

Outside CI:

    make production-trim   # TC sweep and search at all five corners, doc/production_trim.rst
    make allan             # 10 h of model ticks at tt, doc/allan.rst and doc/allan.png
    make trimmed-codes     # trim bench at all five corners, benches/trimmed_codes.toml for the jitter bench
    make model-params      # the model bench at all five corners, model/params/
    make plots             # datasheet curves from the results of make signoff
    make logic             # engine bench and reset test alone
    make flow              # OpenROAD flow of the trim engine alone

`make layout` writes build/gds/ring.gds from layout/ring.py,
`make unit-corners` prints the charging-path figures at every corner, and
`make crossings` runs the array and start-up benches at the corner crossings
of benches/crossings.toml.
`.ci/run` installs what it can, prints signoff/pending, and runs `make test`.

## Layout of the project

| Folder | Holds |
|---|---|
| spice/ | ring, handoff, startup, outbuf, timer (top level, instances only) |
| benches/ | one deck or script a bench, and the trim engine's tester |
| rtl/ | trim_engine.sv |
| model/ | timer_model.sv, the real-number model, its fitted parameters and the Allan deviation script |
| layout/ | ring.py, the klayout.db script of the ring |
| flow/ | the OpenROAD flow script, configuration and constraints of the trim engine |
| signoff/ | timer.toml with the locked timer.limits.toml, ring.toml for the drawn ring, pending |
| doc/ | datasheet.rst, production_trim.rst, allan.rst, design_review.rst, run_cost.rst, failures.rst, the three drift attempts under drift/, plots |
| tests/ | measurement tests, inputs in tests/cases/, planted faults in tests/faults/ |
