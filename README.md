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

The figures below are from the schematic, except the ring's own array row,
which is from the extracted layout. They come from the clean-clone CI run of
2026-12-23 on commit 8b712b3, whose rows ended OPEN with every miss on
signoff/pending and which then failed on its planted handoff fault (since
withdrawn, doc/failures.rst 30), and from `signoff sim` runs where stated. The trim rows are taken at 27 C and 1.8 V at
each process corner, the other rows at each corner's own conditions (tt, sf
and fs at 27 C and 1.8 V, ss_cold at 0 C and 1.71 V, ff_hot at 70 C and
1.89 V). Rows that are not met are listed in signoff/pending with their cause.

| Row | Limit | Figure | Source |
|---|---|---|---|
| function_typical | at most 4 % | 0.11 %, tt | trim bench |
| period_trimmed | at most 4 % | 0.11 to 0.51 % over the five corners | trim bench |
| core_current | at most 10 nA | 4.31 nA at tt, at the codes trimmed there (schematic); 5.71 nA at tc 8, rng 3, fc 64 on the extracted ring, run by hand | current bench |
| drift | at most 1500 ppm/C | 23,300 (sf) to 46,000 (fs) ppm/C (not met; three attempts recorded) | trim bench |
| supply_change | at most 12 % | 0.09 to 0.63 % | trim bench |
| charge_per_cycle | at least 300 fC | 2966 (ss) to 7739 fC | trim bench |
| array_span | at least 8 | 15.5 to 15.7 (schematic); 11.0 to 11.9 on the extracted ring at tt, ss_cold, ff_hot (signoff/ring.toml) | array bench |
| startup_one_hot | exactly 1 | 1 at every corner | startup bench |
| startup_first_tick | at most 2 periods | 0.57 (ss_cold) to 1.50 (ff_hot) | startup bench |
| jitter (estimate) | at most 500 ppm | 383 fs to 678 ss_cold ppm (not met) | jitter bench |
| trip_supply_slope (own row) | within 0.08 V/V | 0 to -0.028 V/V | unit bench |
| stage_mismatch | reported | sigma/mean 15.5 % over 20 samples, tt | stage bench |
| model_agreement, logic rows | | not built yet | |

The ring is drawn by layout/ring.py (930 by 201 um, 0.187 mm2) and is DRC
and LVS clean in signoff/ring.toml; the timer's benches still simulate its
schematic (signoff/pending).

## Commands

The project needs the `signoff` command, ngspice with its XSPICE code models
and d_cosim, Icarus Verilog with its ngspice VPI module, Python 3 with pytest,
the KLayout Python module (`$PYTHON_EXE`), and the sky130A PDK under
`PDK_ROOT`. `signoff` is the project's sign-off: only a last line of
SIGNOFF PASS is signed off.

    make trim     # main job at tt: TC sweep, on-chip search, box, supply sweep
    make test     # measurement tests, then signoff run on both configurations

`make trim` prints the TC, range and frequency codes it chose and the trimmed
tick period; it takes about 45 minutes at tt, half of it the on-chip search. `make layout` writes build/gds/ring.gds from layout/ring.py, and
`make unit-corners` prints the charging-path figures at every corner.
`.ci/run` installs what it can, prints signoff/pending, and runs `make test`.

## Layout of the project

| Folder | Holds |
|---|---|
| spice/ | ring, handoff, startup, outbuf, timer (top level, instances only) |
| benches/ | one deck or script a bench, and the trim engine's tester |
| rtl/ | trim_engine.sv |
| layout/ | ring.py, the klayout.db script of the ring |
| signoff/ | timer.toml with the locked timer.limits.toml, ring.toml for the drawn ring, pending |
| doc/ | design_review.rst, failures.rst |
| tests/ | measurement tests, inputs in tests/cases/, planted faults in tests/faults/ |
