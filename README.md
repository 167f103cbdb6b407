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

  trim_engine (sky130_fd_sc_hd): clk_ref 10 kHz, tick -> rng[2:0], fc[6:0], done
```

One stage charges at a time. Its node rises on the leakage of native
nfet_03v3_nvt stacks (gate on source) and off pfet_01v8 segments until a
starved threshold inverter trips, the boost drives the node to the rail, and
the next stage is released while this one is discharged. The tick rises when
stage 4 starts charging, so one period is five stage times.

## Results

Every figure below is from the schematic (no layout exists yet), from the
named bench in the CI run of `signoff run signoff/timer.toml` on a clean clone
(2026-12-23). The trim rows are taken at 27 C and 1.8 V at each process
corner; the other rows at each corner's own conditions (tt, sf and fs at
27 C and 1.8 V, ss_cold at 0 C and 1.71 V, ff_hot at 70 C and 1.89 V). Rows
that are not met are listed in signoff/pending with their cause.

| Row | Limit | Figure | Source |
|---|---|---|---|
| function_typical | at most 4 % | 0.46 % (rng 3, fc 59, tc 0), tt | trim bench, CI |
| period_trimmed | at most 4 % | 0.17 to 0.99 % at tt, ss, ff, fs; 24.2 % at sf (not met) | trim bench, CI |
| core_current | at most 10 nA | 337 nA, tt (not met) | current bench, CI |
| drift | at most 1500 ppm/C | 34400 to 54200 ppm/C (not met) | trim bench, CI |
| supply_change | at most 12 % | 0.15 to 2.4 % at tt, ff, sf, fs; 62 % at ss (not met) | trim bench, CI |
| charge_per_cycle | at least 300 fC | 2456 to 5169 fC | trim bench, CI |
| array_span | at least 8 | 13.7 to 14.3 | array bench, CI |
| startup_one_hot | exactly 1 | 1 at every corner | startup bench, CI |
| startup_first_tick | at most 2 periods | 0.69 to 0.79 at tt, ss_cold, sf, fs; 1.30 at ff_hot | startup bench, CI |
| jitter (estimate) | at most 500 ppm | 373 to 379 ppm at tt, ff_hot, sf; 697 ppm at ss_cold, 5987 ppm at fs (not met) | jitter bench, CI |
| trip_supply_slope (own row) | within 0.08 V/V | 0 to -0.028 V/V | unit bench, CI |
| stage_mismatch | reported | sigma/mean 14.6 % over 20 samples, tt | stage bench, CI |
| model_agreement, logic rows | | not built yet | |

## Commands

The project needs the `signoff` command, ngspice with its XSPICE code models
and d_cosim, Icarus Verilog with its ngspice VPI module, Python 3 with pytest,
and the sky130A PDK under `PDK_ROOT`. `signoff` is the project's sign-off:
only a last line of SIGNOFF PASS is signed off.

    make trim     # main job at tt: TC sweep, on-chip search, box, supply sweep
    make test     # measurement tests, then signoff run signoff/timer.toml

`make trim` prints the TC, range and frequency codes it chose and the trimmed
tick period; it takes 22 to 26 minutes at tt, most of it the on-chip search
with the engine in d_cosim. `make unit-corners` prints the charging-path
figures at every corner. `.ci/run` installs what it can, prints signoff/pending, and runs
`make test`.

## Layout of the project

| Folder | Holds |
|---|---|
| spice/ | ring, handoff, startup, outbuf, timer (top level, instances only) |
| benches/ | one deck or script a bench of signoff/timer.toml |
| rtl/ | trim_engine.sv |
| signoff/ | timer.toml, the locked timer.limits.toml, pending |
| doc/ | design_review.rst, failures.rst |
| tests/ | measurement tests, with their inputs in tests/cases/ |
