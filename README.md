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

The channel is drawn as one macro, and every transistor figure of the channel below comes from
the flat extraction of that macro (Magic, wiring capacitance). The figures were made by `signoff
run` on the five configurations as `.ci/run` ran them on a clean clone with an empty HOME on
2026-12-21, on commits 21b0058 and bf2b05f, which gave the same figures, at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Counts are taken after the
IBIAS trim at 27 C and 1.8 V of each process corner, which lands at 4.936 uA at tt, 5.520 uA at
ss and 4.379 uA at ff. "Worst" is the worst value over the corners, or the statistic over 30
mismatch samples.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Total count, low range | 129.6 to 158.4 | 144 | every corner | extracted channel |
| Total count, high range | 518.4 to 633.6 | 576 | every corner | extracted channel |
| Count at 20 Mcps less count at 5 Mcps, low range | 0 | 0 | every corner | extracted channel |
| Count at 20 Mcps, high range | 576 | 576 | tt, ss_cold | extracted channel |
| Count at 40 Mcps less count at 5 Mcps, low range (goal) | 0 | 0 | tt | extracted channel |
| Frame right after a 10 ns CLEAR less the first frame | 0 | 0 | every corner | extracted channel |
| Count at 1.62 V and 1.98 V, low and high range | 144, 576 | 144, 576 | tt | extracted channel |
| Trip point sigma, stage one, untrimmed | 0.35 step | 0.220 step | tt, 30 samples | extracted channel |
| Trip point sigma, stage two, untrimmed | 0.35 step | 0.137 step | tt, 30 samples | extracted channel |
| Held voltage droop over 200 us, stage one and two | 0.5 step | 0.010, 0.008 step | ff_hot | extracted channel |
| Supply current at 1 Mcps, IBIAS included | 100 uA | 82.6 uA | tt | extracted channel |
| Model trip point against transistors, stage one, low range | 0.2 step | 0.0001 step | tt | model bench: block benches, Icarus, extracted channel |
| Model trip point against transistors, stage two, low range | 0.2 step | 0.022 step | tt | model bench: block benches, Icarus, extracted channel |
| SPAD pulses from CLEAR to WE, 20 Mcps, low range | 144 | 144 | every corner | extracted channel (`signoff/channel.toml`) |
| SPAD pulses from CLEAR to stage one's second Done, 20 Mcps | 23 | 23 | every corner | extracted stage one alone |
| Steered pulses from CLEAR to WE, 20 Mcps, low range | 12 | 12 | every corner | extracted stage two alone |
| Main mirror VSD above saturation, biased by the bias block | 50 mV | 239 mV | ss_cold | extracted bias block alone |

The macro's configuration shows zero DRC errors in the kit's KLayout deck and in Magic's rules,
an LVS match, and a LEF that passes signoff's lef group, for the macro and for the two-channel
cell. Stage one, stage two and the bias block each pass DRC and LVS alone as well. The project
row `step_match` holds the two stages' measured steps within 0.4 % of each other: the worst is
0.190 % at ff_hot (`count_low`). At tt, stage one's step is 25.00 mV and stage two's 25.04 mV,
and stage one holds 0.45 step above its threshold after its tripping pulse in the low range. The
count benches now read each held level 20 ns after its pulse, where they read it 1 ns after, and
stage two's later pulse then lands in full, so `step_match` reads 0.18 % at tt against 0.09 %
before.

The block benches hold these project rows at every corner, on the bias schematic and the
wire-loaded views: comparator decision 21.9 ns at 5 mV and 35.7 ns at 1.25 mV of overdrive
(worst at ss_cold, limits 35 and 40 ns), recovery from one step above the threshold 5.1 ns
(limit 6 ns), first stage 12.4 uA and main mirror VSD 237 mV above saturation at ss_cold (limit
50 mV). On the macro, each hold node leaks 0.97 pA net at ff_hot (limit 80 pA, aim 1.75 pA), and
stage one's reset settles to within 0.06 mV before it releases after the steered pulse
(`reset_settle`, limit 0.5 mV).

The reset switch of two 1 um fingers in place of two 2 um fingers moved the trip sigmas from 0.202
and 0.202 step to 0.220 and 0.137 step, and the droops from 0.021 and 0.028 step to 0.010 and
0.008 step. The same 30 seeds were drawn, and the trip sigmas of 30 samples carry a statistical
spread of about 13 %. Every count is unchanged.

`signoff/pending` lists what is not met yet, with its reason. Only `SIGNOFF PASS` on the last
line of `signoff run` is signed off. In the clean-clone runs of `.ci/run` on commits 21b0058 and
bf2b05f the configurations `channel`, `stage1`, `stage2` and `bias` ended `SIGNOFF PASS`, and `counter`
ended `SIGNOFF OPEN`, whose only failing rows are the two hold-leakage rows at ff and 37 C that
stand in `signoff/pending`. The other open items are the project's CPU budget, which `signoff`
does not judge (see CPU time), the pitch, and the items of the light range below.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, layout, timing,
electrical figures, noise and every row with its source and run.

## Light range

The channel serves fluorescence-lifetime frames at tens of Mcps and bioluminescence frames at a
few hundred counts a second, near 37 C on a wearable. Stage two holds its level for the whole
frame, so its hold node's leakage sets the dimmest light. The reset switch is two fingers of
1 um at 0.18 um, the model bin with the least off current, and each hold node leaks 11.5 fA net
at tt and 37 C and 0.97 pA at ff_hot, where the first design leaked 7.48 pA
(`reset_leakage`, `doc/hold_leakage.rst`). At ff and 37 C it leaks 29.1 fA against the 20 fA
aim, an open item. After each step the HOLD-leg cascode's source node returns part of the step's
charge over milliseconds, about 0.1 mV a decade of time, which the model does not carry and which
stands open as well.

| Figure | Value | Source |
|---|---|---|
| Net hold leakage, 37 C, at 0.575 and 0.025 V | tt +11.5 and -7.8 fA, ss +3.6 and -9.9 fA, ff +29.1 and -1.5 fA | `reset_leakage` at 37 C |
| Net hold leakage, ff_hot | +0.97 and +0.03 pA | `reset_leakage` |
| Standby supply current, IBIAS sink off, CLEAR high | 2.9 uA (tt), 4.9 uA (ff_hot) | `standby` |
| Wait from IBIAS's return to CLEAR's fall | 2 us (144 counted after 0.75 us at tt, 0.5 us at ss_cold) | `standby` |
| WE after VREF2 is lowered below stage two's level, no pulse | 31 to 35 ns, limit 60 ns | `threshold_step` |
| Dynamic range at tt and 37 C, periodic and Poisson light | 112 dB or more, and 87 dB or more (low range) | model records |
| Dynamic range at ff_hot, periodic and Poisson light | 84 dB or more and 59 dB (low range), 67 dB or more and 50 dB (high range) | model records |

A global timer can lower the count by lowering VREF2 within a frame. WE then comes at
(n1 + 1) x n2 + j pulses, where j is what stage one holds at that moment. The datasheet gives
the rule, the counts that the VREF levels allow and the simulated points. For standby, hold CLEAR
high from before IBIAS is removed until 2 us after it returns.

## Layout

![The channel macro, drawn](doc/channel_layout.png)

The channel is delivered as one drawn macro, `counter`, which a line sensor places side by side,
once per pixel. `layout/channel.py` places the three drawn blocks in one column and writes
`build/gds/counter.gds`: stage one at the top, mirrored, the bias block in the middle, and stage
two at the bottom as drawn. The column is mirror-symmetric about the bias block, so both main
mirror devices sit next to the bias reference and VBP, VBPC and VBN stay short. The GDS is never
committed, and CI builds it before the sign-off. The picture comes from that GDS through
`make picture` (`layout/picture.py`).

| Figure | Value | Source |
|---|---|---|
| Pitch (macro width) | 70.50 um | `layout/channel.py`, the LEF's SIZE |
| Height | 138.41 um | `layout/channel.py`, the LEF's SIZE |
| Area | 9757.6 um2 | `counter.area_um2` of `signoff run signoff/channel.toml` |

The pitch misses the aim of 40 um. Both stages keep stage one's floor plan, with the 31.2 um
MIM beside the comparator and the hold-node switches, because the narrower reassembly, with the
comparator stacked over the hold-node switches, was not drawn in this round. The pitch stands as
an open item in `signoff/pending`.

Pins. Positions are measured from the macro's lower left corner, along the edge for an edge pin
(`python3 layout/pins.py` prints them from the GDS). Each bus is one track from the left edge to
the right edge, so neighbours join it by abutment. VDD and VSS are full-height stripes on the top
metal, pinned at the top and bottom edges. They stop short of the left and right edges, so each
channel takes its supply from the sensor's rails at the ends of its own stripes and no current
passes through a neighbour.

| Pin | Edge | Layer | Track (um) |
|---|---|---|---|
| VDD | top and bottom | met5, 1.6 um stripe | x 69.00 |
| VSS | top and bottom | met5, 1.6 um stripe | x 64.70 |
| SPAD | top | met2 | x 3.60 |
| WE | bottom | met2 | x 23.30 |
| IBIAS | bottom | met4 | x 0.60 |
| CLEAR | left and right | met3 | y 137.41 |
| RANGE | left and right | met3 | y 136.60 |
| VREF1L | left and right | met3 | y 135.81 |
| VREF1H | left and right | met3 | y 135.00 |
| VREF2H | left and right | met3 | y 1.80 |
| VREF2L | left and right | met3 | y 1.00 |
| DONE1 | inside, labelled only | met2 | (5.46, 112.14) |
| HOLD1 | inside, labelled only | met4 | (38.75, 108.66) |
| HOLD2 | inside, labelled only | met4 | (38.75, 29.75) |

DONE1, HOLD1 and HOLD2 are observation nets for testbenches. Leave them unconnected in use.
Magic writes the macro's LEF from the GDS (`make lef`, `layout/lef.tcl`), and signoff's lef group
checks it. `layout/pair.py` places two macros at the pitch with their buses joined
(`build/gds/counter_pair.gds`, schematic `cells/counter_pair.spice`), and that cell passes DRC
and LVS in `signoff/channel.toml`.

| Part | Module | Drawn as |
|---|---|---|
| Stage one | `layout/stage1.py` | The MIM over the logic, the comparator and the hold-node switches along its right edge, HOLD on a short met4 run |
| Stage two | `layout/stage2.py` | Stage one's floor plan, parts, HOLD run and shields, with its own logic rows; STEER ends at a copy of PULSE1's gate, whose output takes PULSE1's route |
| Bias block | `layout/bias.py` | The reference device drawn as the stages' main mirror devices (two 12/12 fingers, gate above, the same surroundings), replica switch and cascode, decoupling, poly straps |
| Comparator | `layout/comparator.py` | Input pair in one strip of fingers A A B B B B A A with a shorted dummy at each end; diode loads, gain-stage mirrors and PMOS mirror as ABBA pairs |
| Hold-node switches | `layout/hold.py` | Mirror device of two 12/12 fingers, steering pair sharing node D, cascodes in the order D H H D, reset switch of two fingers around HOLD, steering and reset drivers |
| Logic | `layout/logic.py` | Two rows of gates facing a channel of metal 2 tracks, one track a net, from a plan of cells and tracks for each stage |
| Devices | `layout/devices.py` | MOS, finger row, tap, via stack, wire, label, MIM and poly resistor |

The buses run in bands above stage one and below stage two. `make loads` reads the macro's
extraction and compares the two stages' twin nets: HOLD (within 8 fF), and DN, CHARGE, CHARGEB
and PULSE1 against PULSE2 (within 2 fF each). The extraction shows no capacitance at all from any
bus to HOLD1 or HOLD2 (Magic, coupling threshold 0), against the bound of 0.28 fF.

## Getting started

You need the tools of this machine: `signoff` (the sign-off command that judges every figure
against the locked limits), ngspice 45 with its shared library `libngspice.so.0`, the sky130A
PDK under `$PDK_ROOT`, Magic and netgen (which `signoff` drives), GNU make, and Python 3 with
NumPy, pytest and the `klayout` module (`$PYTHON_EXE` names the Python that has it), and Icarus
Verilog 13 (`iverilog`, `vvp`) for the model. The figures need matplotlib.

| Command | What it runs |
|---|---|
| `make` | The low-range count at the typical corner (`signoff sim ... count_low --corner tt`) |
| `make layout` | `layout/stage1.py`, `stage2.py`, `bias.py`, `channel.py` and `pair.py`, which write the blocks, the macro and the two-channel cell under `build/gds/` |
| `make lef` | `layout/lef.tcl` in Magic, which writes `build/lef/counter.lef` from the macro's GDS |
| `make extract` | `signoff extract signoff/channel.toml counter`, the macro's flat extraction |
| `make loads` | Compares the two stages' twin nets in the macro's extraction |
| `make picture` | `doc/stage1_layout.png` and `doc/channel_layout.png` from the GDS (`layout/picture.py`) |
| `make test` | The unit tests, `make model`, `make loads`, then `signoff run` on the five configurations side by side |
| `make slow`, `make fast` | Both count benches at ss_cold or ff_hot |
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges |
| `make random` | Seeded random-arrival frames at 20 Mcps, tt and ss_cold |
| `make settings` | The count benches' time-step settings against looser ones |
| `make model` | The model's testbench in Icarus at tt: counts from CLEAR in both ranges, and a reset test |
| `make model-parameters` | The model bench at every corner and at tt and 37 C (`corners/model.toml`), for the records |
| `make records` | The model's records: rate, the light range at tt, tt and 37 C and ff_hot, the dynamic range, and the random frames seed by seed |
| `make leakage` | Hold leakage by device, the reset switch candidates and the hold tail (`corners/leakage.toml`) |
| `make long-frames` | Long low-range frames on the macro at ff_hot and at tt and 37 C, after a time-step check (`corners/long_frames.toml`) |
| `make figure-data`, `make figures` | The datasheet's figure runs, then the PNG files under `doc/` |
| `make straddle` | A SPAD pulse held across CLEAR's fall, then a low-range frame, at tt |
| `make vref-ground` | 20 Mcps frames in both ranges at tt with the VREF sources' ground 1.25 mV below and above the channel's VSS |
| `make pending` | The open items |

`.ci/run` installs the Python packages and calls `make test`. The targets from `make crossings`
to `make vref-ground`, except `make model`, run outside CI, and their results are kept in `doc/`.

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
| `cells/counter.spice` | Wiring of the three blocks, drawn as the macro | VDD VSS IBIAS SPAD CLEAR RANGE VREF1L VREF1H VREF2L VREF2H WE DONE1 HOLD1 HOLD2 |
| `cells/counter_pair.spice` | Two channels side by side, their buses joined | VDD VSS, each channel's IBIAS SPAD WE DONE1 HOLD1 HOLD2, the buses |

Both stages instance the same RANGE latch and mux, steering driver and reset driver, so one
design and one load serve both. Stage one ties the steering driver's enable to VDD and stage
two ties it to WE's complement, so WE stops stage two's steps. Stage two ties the reset request
high, so only CLRI resets it. A change of RANGE takes effect at the next CLEAR. The internal
clear holds until both comparators read low.

Stage two's STEER input ends at a copy of the gate that feeds stage one's steering driver (the
PULSE1 NAND and its inverter, the second input tied high), placed where stage one has it. The
long STEER wire from stage one then loads that gate's input, and both steering drivers see the
same gate and the same wire.

Every block is drawn, so none carries an estimated wire load, and every bench of the channel
simulates the macro's extraction. The block benches (`comparator_block`, `bias_headroom` and the
model's block decks) simulate the bias schematic and views under `cells/loaded/`, which
`cells/loads.py` writes from the drawn cells' own device lines with a capacitor on every inner
net, each taken from stage one's extraction.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| `count_low` | `benches/count.py low` | trim, then frame A at 5 Mcps, frame B 2 ns after a 10 ns CLEAR that follows A's WE, frame C at 20 Mcps and, at tt and 1.8 V, frame D at 40 Mcps |
| `count_high` | `benches/count.py high` | trim, then one frame at 5 Mcps |
| `count_high_rate` | `benches/count.py high --rate` | trim, then one frame at 20 Mcps, at tt and ss_cold |
| `trip` | deck, 30 mismatch samples | trip point of each stage in its own steps, and the threshold each comparator saw; stage two is filled through the channel's own SPAD path, with stage one's threshold below V0 so that every pulse is steered |
| `droop` | deck | droop of each stage over 200 us at the high-range top and at one step |
| `supply` | deck | supply current at 1 Mcps |
| `comparator_block` | deck | decision, recovery, tail current and headroom |
| `bias_headroom` | deck | mirror and cascode headroom, IBIAS pin voltage |
| `reset_leakage` | deck | net leakage of each hold node, 15 ms after each level is set, at every corner, at 37 C and at ff_hot |
| `reset_settle` | deck | stage one's level at the reset's release after the steered pulse, and its comparator's fall before the pulse ends |
| `threshold_step` | `benches/threshold_step.py` | trim, then VREF2L lowered below and above stage two's held level with no pulse, and frames at VREF1L and VREF2L of 4.5 and 5.5 steps and of 0.5 and 1.5 steps |
| `standby` | `benches/standby.py` | trim, then IBIAS removed under CLEAR: standby current, bias lines, gate inputs, WE and Done, and the shortest wait before a 20 Mcps frame that counts 144 |
| `range_change` | deck | WE while RANGE changes before CLEAR, and the count after it |
| `model` | `benches/model.py` | trim, the model's block benches, the model's trip points in Icarus and each stage's trip on transistors, at every corner; the rows judge tt |
| `stage1_cycle` | `benches/stage1_cycle.py`, stage one's configuration | trim, then the SPAD pulses from CLEAR to stage one's second Done at 20 Mcps |
| `stage2_cycle` | `benches/stage2_cycle.py`, stage two's configuration | trim, then the steered pulses from CLEAR to WE at 20 Mcps |
| `bias_headroom` | deck, the bias block's configuration | the same deck on the extracted bias block |
| `channel_frame` | `benches/channel_frame.py`, the macro's configuration | trim, then the SPAD pulses from CLEAR to WE at 20 Mcps, low range |
| `vref_ground_low`, `vref_ground_high` | `benches/vref_ground.py`, outside CI | trim, then a 20 Mcps frame with the VREF sources' ground 1.25 mV below and above VSS |
| `random_frames` | `benches/random_frames.py`, outside CI | trim, then ten seeded Poisson frames at 20 Mcps |
| `step_settings` | `benches/step_settings.py`, outside CI | 40 pulses at 20 Mcps under each time-step setting |
| `staircase`, `droop`, `comparator_noise` | `corners/figures.toml`, outside CI | the datasheet's staircase and droop data, and the comparator's input noise |
| `hold_leakage_devices`, `reset_candidates`, `hold_tail` | `corners/leakage.toml`, outside CI | each hold-node device's leakage, the reset switch candidates, and stage two's level for 20 ms after a step |
| `long_frame_check`, `long_frame_*` | `benches/long_frame.py`, `corners/long_frames.toml`, outside CI | trim, then a time-step check on 30 pulses at 20 us, or one long periodic PWL frame that stops at WE |

Every bench feeds the channel through the source impedances of the system: SPAD through 200 ohm
with 0.5 ns edges, CLEAR and RANGE through 1 kohm, each VREF through 5 kohm with 1 pF, IBIAS
into a sink with 10 Mohm and 0.5 pF, VDD through 1 ohm, and WE into 20 fF.

A count frame supplies 1.15 times the nominal count and stops at WE. A frame without WE prints
its figure as nan with the reason. The count scripts under `countbench/` drive ngspice through
its shared library, one session a bench run, and their tests are under `tests/`.

## Model

The real-number SystemVerilog model under `model/` has one module a stage, `stage1` and
`stage2`, which both instance `hold_comparator`, and a top `counter` wired as
`cells/counter.spice` is. A stage's hold node follows

    step = i(V) (t_pulse - t_lost) / C_H(V),   i(V) = I_SWITCH + I_SLOPE V,   C_H(V) = C_HOLD + C_SLOPE V

with the reset level V0 after a reset and, between updates, a droop dV/dt = -i_leak(V) / C_H(V),
where i_leak is piecewise linear through the net leakage measured at 25, 150, 300 and 575 mV
(LEAK_0 to LEAK_3). The reset switch's leakage rises steeply over the first 100 mV, so a straight
line through the two end levels understated it by half at 150 mV at ff_hot. The comparator switches at VREF plus its offset, after a decision time that is
interpolated between its values at 0.5, 1.25, 5 and 20 mV of overdrive. Stage one adds the Done
latch's window around a SPAD edge (closed after SPAD rises, open after it falls), the delay from
the comparator to Done, the reset's release after the steered pulse and CLRI's release after
CLEAR. Stage two adds the WE latch.

The parameters of one corner sit in a package, `counter_parameters`, which the `model` bench
(`benches/model.py`) writes from block benches at that corner after the trim: the current
switch alone through a copy of stage one's SPAD buffer and steering gate (`benches/model_switch.sp`), the comparator
alone (`benches/model_offset.sp`, `benches/model_decision.sp`), each stage's hold node for V0
and its capacitance (`benches/model_hold.sp`) and its leakage (`benches/model_leakage.sp`), and
the latch and gates on the channel (`benches/model_gates.sp`), which also give the comparator's
lag in the stage over the comparator alone. `model/parameters_tt.sv` is that
package at tt, written by the bench and committed. The bench then finds each stage's trip point
in the model in Icarus (`model/trip_search.sv`) and on transistors by the same route, which uses
none of the parameters: on the macro's extraction it lowers VREF1L (stage one) or VREF2L (stage
two, with VREF1L held 50 mV below V0 so that every SPAD pulse is steered into it) in a bisection
until Done or WE first rises within the tripping pulse's count, and divides the threshold's
distance by the staircase's own step. It prints the difference of the two as a magnitude.

`model/counter_tb.sv` (`make model`) checks that the model counts 144 and 576 from CLEAR at 5
and 20 Mcps, and fails on any unknown output after CLEAR. The model's records, count error
against rate, count against hold time at ff_hot and the random frames seed by seed, are in
[doc/model_records.rst](doc/model_records.rst).

## CPU time

`make test` runs the five configurations side by side. `signoff/counter.toml` takes all eight
cores, and the other four need about a tenth of its CPU time. Each command bench prints
`cpu_minutes`. The clean-clone run of `.ci/run` on commit bf2b05f (2026-12-21), with an empty
HOME on eight cores and nothing else running, took 18.1 minutes and 112.0 CPU-minutes (111.2
user, 0.8 system), and no job took more than 8 CPU-minutes.

| Jobs | Runs | CPU-minutes in all | Largest job |
|---|---|---|---|
| `count_low` | 5 | 22.7 | 5.2 (tt) |
| `count_high` | 5 | 18.1 | 3.8 |
| `count_high_rate` | 2 | 6.4 | 3.2 |
| `standby` | 3 | 5.3 | 2.1 |
| `threshold_step`, and its rerun under the planted fault | 3 and 3 | 4.7 and 4.8 | 1.7 |
| `model`, and its rerun under the planted fault | 1 and 1 | 3.3 and 3.4 | 3.4 |
| `channel_frame`, `stage2_cycle`, `stage1_cycle` | 3 each | 4.5, 4.2, 2.1 | 1.6 |

The command benches took 81.2 CPU-minutes, and the decks, the trip deck's 30 samples among them,
the rest. The same jobs take far longer when the machine is shared: the run on commit 21b0058, with
the model's records and two long transistor frames on one to three more cores for its first 25
minutes, took 30.5 minutes and 179.6 CPU-minutes, with `count_low` at tt at 9.2. The clean-clone
run on commit f3a28c8 (2026-12-22), on an eight-core machine whose cores simulate about half as
fast (`count_high` at tt took 7.3 CPU-minutes with two other jobs running), took 47.0 minutes and
308.8 CPU-minutes; every `count_low` and `count_high` job took 10.1 to 14.3, and `count_low` at tt
was stopped by its 20-minute time-out. `signoff/counter.toml` therefore sets `patience = 3`, which
triples every time-out. With it, the run on commit c71006e on the same machine, with nothing else
running, took 36.2 minutes and 228.9 CPU-minutes (227.5 user, 1.4 system), with `count_low` at 9.0
to 11.0 (tt) and `count_high` at 7.2 to 8.4. The budget is 8 CPU-minutes a job and 120 for all of
CI, so the item stays open in `signoff/pending` with these figures, because a slower or busier
machine passes it. A pulse costs about 100 time points at the accuracy that the step needs, and no
looser setting held every level within 0.01 step on both netlists (`doc/simulation_settings.rst`).

## Documents

- `doc/design_review.rst`: the reviews of the plan, with each failing case, its fix and the test
  or run that covers it.
- `doc/design_failures.rst`: each design failure met so far, its cause and its fix.
- `doc/crossings.rst`: each block's shortest bench at the crossings of process, supply,
  temperature and passives.
- `doc/random_arrivals.rst`: the seeded random-arrival frames, seed by seed, and the decision
  window at each corner.
- `doc/simulation_settings.rst`: the count benches' time-step settings against looser ones.
- `doc/datasheet.rst`: the user's datasheet, with its figures drawn by `doc/figures.py`.
- `doc/model_records.rst`: the model's records.
- `doc/vref_ground.rst`: the counts with the VREF sources' ground off the channel's VSS.
- `doc/hold_leakage.rst`: the hold node's leakage by device, the reset switch candidates and the
  hold tail.
