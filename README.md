# Two-stage analog photon counter for SKY130

This is a hard IP channel for a SPAD line sensor on SKY130. It counts SPAD pulses of 10 ns and
asserts write enable (WE) once 144 pulses (RANGE low, 12 x 12) or 576 pulses (RANGE high,
24 x 24) have arrived since the last CLEAR. Each of its two stages steers a 5 uA mirror current
into a 2 pF MIM hold capacitor for the length of a pulse, so its held voltage climbs by 25 mV a
pulse. Stage one trips half a step below its 11th (23rd) step. Its Done latch then steers the next
pulse into stage two and resets stage one during that pulse, so every stage-two step has the
pulse's own width. Stage two trips on its 12th (24th) step and sets WE, which holds until CLEAR.

```
              IBIAS (5 uA sink, trimmed per process corner)
                 |
            +----v----+ VBP VBPC VBN
            |  bias   |--------------+-----------------------+
            +---------+              |                       |
                            +--------v---------+     +-------v----------+
  SPAD ------------------->|      stage1      |     |      stage2      |
  CLEAR --+--------------->| current_switch   |STEER| current_switch   |---> WE
  RANGE --|--+------------>| C_H, reset, mux  |---->| C_H, reset, mux  |
  VREF1L/H|--|------------>| comparator       |COMP2| comparator       |<--- VREF2L/H
          |  |             | Done latch,      |<----| WE latch         |
          |  |             | internal clear   |CLRI |                  |
          |  |             +------------------+---->+--^-----^---------+
          +--|-----------------------------------------+     |
             +-----------------------------------------------+
```

## Results

Every figure below comes from the schematic, since no block is drawn yet. They were made by
`signoff run signoff/counter.toml` as `.ci/run` ran it on clean clones on 2026-12-20 (two runs
with the same circuits gave the same figures), at three
corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V,
85 C, res and cap low). Counts are taken after the IBIAS trim at 27 C and 1.8 V of each process
corner, which lands at 4.98 uA at tt, 5.58 uA at ss and 4.42 uA at ff. "Worst" is the worst
value over the corners, or the statistic over 30 mismatch samples.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Total count, low range | 129.6 to 158.4 | 144 | every corner |
| Total count, high range | 518.4 to 633.6 | 576 | every corner |
| Count at 20 Mcps less count at 5 Mcps, low range | 0 | 0 | every corner |
| Count at 20 Mcps less count at 5 Mcps, high range | 0 | 0 | tt, ss_cold |
| Count at 40 Mcps less count at 5 Mcps, low range (goal) | 0 | 0 | tt |
| Frame right after a 10 ns CLEAR less the first frame | 0 | 0 | every corner |
| Count at 1.62 V and 1.98 V, low and high range | 144, 576 | 144, 576 | tt |
| Trip point sigma, stage one, untrimmed | 0.35 step | 0.259 step | tt, 30 samples |
| Trip point sigma, stage two, untrimmed | 0.35 step | 0.212 step | tt, 30 samples |
| Held voltage droop over 200 us, stage one and two | 0.5 step | 0.058, 0.060 step | ff_hot |
| Supply current at 1 Mcps, IBIAS included | 100 uA | 82.1 uA | tt |
| Model trip point against transistors | 0.2 step | not built yet | |

At tt, stage one holds 0.41 step above its threshold after its tripping pulse and 0.58 step
below it one pulse earlier in the low range (0.44 and 0.55 in the high range), and stage two
keeps about the same margins.

The block benches hold these project rows at every corner: comparator decision 18.4 ns at 5 mV
and 29.7 ns at 1.25 mV of overdrive (worst at ss_cold, limits 35 and 40 ns), recovery from one
step above the threshold 5.1 ns (limit 6 ns), first stage 12.4 uA, main mirror VSD 237 mV above
saturation at ss_cold (limit 50 mV) and hold-node leakage 17.5 pA at ff_hot (limit 80 pA).

`signoff/pending` lists what is not met or not built yet, with its reason. Only `SIGNOFF PASS`
on the last line of `signoff run` is signed off, and the channel is not signed off until the
list is empty.

## Getting started

You need the tools of this machine: `signoff` (the sign-off command that judges every figure
against the locked limits), ngspice 45 with its shared library `libngspice.so.0`, the sky130A
PDK under `$PDK_ROOT`, Magic and netgen (which `signoff` drives), GNU make, and Python 3 with
NumPy, pytest and the `klayout` module (`$PYTHON_EXE` names the Python that has it).

| Command | What it runs |
|---|---|
| `make` | The low-range count at the typical corner (`signoff sim ... count_low --corner tt`) |
| `make layout` | `layout/stage1.py`, which writes `build/gds/stage1.gds` |
| `make extract` | `signoff extract signoff/stage1.toml stage1`, stage one's extraction |
| `make loads` | Checks that stage two carries stage one's extracted HOLD load within 8 fF |
| `make picture` | `doc/stage1_layout.png` from the GDS (`layout/picture.py`) |
| `make test` | The unit tests, `make loads`, then `signoff run` on both configurations |
| `make slow`, `make fast` | Both count benches at ss_cold or ff_hot |
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges |
| `make random` | Seeded random-arrival frames at 20 Mcps, tt and ss_cold |
| `make settings` | The count benches' time-step settings against looser ones |
| `make pending` | The open items |

`.ci/run` installs the Python packages and calls `make test`. The last three targets run
outside CI, and their results are kept in `doc/`.

## Blocks

| File | Block | Ports |
|---|---|---|
| `cells/bias.spice` | Reference leg with replica switch and cascode, VBPC and VBN, decoupling | VDD VSS IBIAS VBP VBPC VBN |
| `cells/current_switch.spice` | Main mirror device, steering pair, two matched cascodes | VDD VSS VBP VBPC CHARGE CHARGE_B HOLD |
| `cells/comparator.spice` | PMOS pair with diode loads, current-mirror gain stage, output stage, inverter | VDD VSS VBP VBN INP INM OUT |
| `cells/range_select.spice` | RANGE latch, open only during the internal clear, and the threshold mux | VDD VSS RANGE CLRI CLRIB VREFL VREFH VREF |
| `cells/steer_driver.spice` | NAND3 of the pulse, CLRIB and an enable, and the switch gate drivers | VDD VSS PULSE CLRIB ENABLE CHARGE CHARGEB |
| `cells/reset_driver.spice` | NAND of a reset request and CLRIB, and the reset switch's gate driver | VDD VSS RESET CLRIB RSG |
| `cells/stage1.spice` | SPAD and CLEAR buffers, Done latch, internal clear, steering gates, C_H, reset switch, and one each of the cells above | VDD VSS VBP VBPC VBN SPAD CLEAR RANGE VREFL VREFH COMP2 STEER CLRI DONE HOLD |
| `cells/stage2.spice` | C_H, reset switch, WE latch and driver, and one each of the cells above | VDD VSS VBP VBPC VBN STEER CLRI RANGE VREFL VREFH COMP WE HOLD |
| `cells/counter.spice` | Wiring of the three blocks | VDD VSS IBIAS SPAD CLEAR RANGE VREF1L VREF1H VREF2L VREF2H WE DONE1 HOLD1 HOLD2 |

Both stages instance the same RANGE latch and mux, steering driver and reset driver, so one
design and one load serve both. Stage one ties the steering driver's enable to VDD and stage
two ties it to WE's complement, so WE stops stage two's steps. Stage two ties the reset request
high, so only CLRI resets it. A change of RANGE takes effect at the next CLEAR. The internal
clear holds until both comparators read low.

The drawn cells carry no wire loads, since LVS refuses ideal elements. Stage two and the block
benches simulate views under `cells/loaded/`, which `cells/loads.py` writes from the drawn
cells' own device lines with a capacitor on every inner net, each taken from stage one's
extraction. Stage two copies stage one's extracted HOLD, VREF, CHARGE, CHARGEB and RSG loads,
and carries an 8 fF estimate on STEER, the wire between the stages.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| `count_low` | `benches/count.py low` | trim, then frame A at 5 Mcps, frame B 2 ns after a 10 ns CLEAR that follows A's WE, frame C at 20 Mcps and, at tt and 1.8 V, frame D at 40 Mcps |
| `count_high` | `benches/count.py high` | trim, then one frame at 5 Mcps |
| `count_high_rate` | `benches/count.py high --rate` | trim, then one frame at 20 Mcps, at tt and ss_cold |
| `trip` | deck, 30 mismatch samples | trip point of each stage in its own steps, and the threshold each comparator saw |
| `droop` | deck | droop of each stage over 200 us at the high-range top and at one step |
| `supply` | deck | supply current at 1 Mcps |
| `comparator_block` | deck | decision, recovery, tail current and headroom |
| `bias_headroom` | deck | mirror and cascode headroom, IBIAS pin voltage |
| `reset_leakage` | deck | net leakage of each hold node at ff_hot |
| `range_change` | deck | WE while RANGE changes before CLEAR, and the count after it |
| `stage1_cycle` | `benches/stage1_cycle.py`, stage one's configuration | trim, then the SPAD pulses from CLEAR to stage one's second Done at 20 Mcps |
| `random_frames` | `benches/random_frames.py`, outside CI | trim, then ten seeded Poisson frames at 20 Mcps |
| `step_settings` | `benches/step_settings.py`, outside CI | 40 pulses at 20 Mcps under each time-step setting |

Every bench feeds the channel through the source impedances of the system: SPAD through 200 ohm
with 0.5 ns edges, CLEAR and RANGE through 1 kohm, each VREF through 5 kohm with 1 pF, IBIAS
into a sink with 10 Mohm and 0.5 pF, VDD through 1 ohm, and WE into 20 fF.

A count frame supplies 1.15 times the nominal count and stops at WE. A frame without WE prints
its figure as nan with the reason. The count scripts under `countbench/` drive ngspice through
its shared library, one session a bench run, and their tests are under `tests/`.

## CPU time

Each count job prints `cpu_minutes`. In the last clean-clone run of `.ci/run`, with eight jobs
at once on eight cores, the jobs took:

| Job | tt | tt 1.62 V | tt 1.98 V | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `count_low` | 8.6 | 7.0 | 7.0 | 7.2 | 7.3 |
| `count_high` | 15.0 | 8.1 | 8.5 | 15.3 | 8.4 |

Across three clean-clone runs the same jobs took 5.6 to 8.6 (`count_low`) and 6.7 to 15.3
(`count_high`) CPU-minutes, depending on the load of the machine. One whole run took
95 CPU-minutes, within the 120 CPU-minutes of the budget. `count_high` exceeds the budget of
8 CPU-minutes a job at tt and ss_cold in every run, because the high range's 20 Mcps frame
doubles the pulses and each pulse edge needs about 100 time steps at the accuracy that the step
needs, and the other count jobs come close to it. This is an open item in `signoff/pending`.

## Documents

- `doc/design_review.rst`: the reviews of the plan, with each failing case, its fix and the test
  or run that covers it.
- `doc/design_failures.rst`: each design failure met so far, its cause and its fix.
- `doc/crossings.rst`: each block's shortest bench at the crossings of process, supply,
  temperature and passives.
- `doc/random_arrivals.rst`: the seeded random-arrival frames, seed by seed, and the decision
  window at each corner.
- `doc/simulation_settings.rst`: the count benches' time-step settings against looser ones.
