# censlew datasheet

Censlew drives the gate of a 200 um nfet_01v8 footer switch (Sleep_Local) so that
a gated domain of 100 pF wakes in under 40 ns with little ground bounce. When
sleep_global rises, the sensors are released from their held levels and P1 pulls
Sleep_Local up through a 9 kohm poly resistor, which keeps its rate nearly the
same over the corners, until the lvt ratioed inverter of p1sense trips near the
switch threshold. The phase-2 legs then take over. They are 0.42/0.5 PMOS units
biased from a replica of three units, and the code selects 5 + code of them. The
replica current is the difference of two resistor branches, (VDD - Vgs)/R and
(VDD - Vsg)/R with R about 350 kohm, so the supply cancels. The bias draws about
8 uA while it is on, from sleep_global rising to phase 3 (schematic at tt, a
supply split of p2pull outside the project, 2026-12-24). The switch current follows the Miller
plateau, so VGND falls at a nearly constant slope. p3sense compares Sleep_Local
with VGND, and when their difference passes its trip the p3_det latch sets,
phase3 goes high, and P3 pulls Sleep_Local to VDD through a soft start. On sleep
every pull-up gate is confirmed high before the weak discharge stage turns on,
and the strong stage takes over only once Sleep_Local is below the switch
threshold, also when a wake-up is aborted.

The modulator core (driver, p2pull, p1sense, p3sense and nonoverlap) is drawn
in Magic by layout/modulator.tcl, and every figure marked "extracted core" comes
from its extracted netlist with capacitance. The switch array stays a schematic
with estimated wire loads.

![Modulator core layout](modulator_layout.png)

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | always-on supply, 1.62 to 1.98 V |
| vdd_pu | supply | supply of the Sleep_Local pull-ups, tied to vdd on chip and kept apart for metering |
| vss | supply | always-on ground, shared with the switch source |
| vgnd | inout | virtual ground of the gated domain |
| sleep_global | input | 1 wakes the domain, 0 puts it to sleep |
| code3 to code0 | input | phase-2 trim code, changed only while asleep |
| phase3 | output | high from phase-3 detection until sleep_global falls |

The always-on ground is called vss rather than gnd because ngspice treats a node
named gnd as node 0.

## Trim logic

rtl/trim_sar.sv runs at 200 MHz.

| port | direction | function |
|---|---|---|
| clk | input | 200 MHz clock |
| rst_n | input | asynchronous reset, active low |
| trim_start | input | starts a new search when seen high on a clock edge |
| wake_request | input | wake request of the SoC after the search, synchronous to clk |
| phase3 | input | flag from the IP, through a two-flop synchroniser |
| sleep_global | output | to the IP |
| code[3:0] | output | to the IP, 4'b1000 after reset |
| trim_done | output | high once the code is final |

## Trim procedure for the tester

1. Hold rst_n low for at least one clock cycle with the clock running, then release it. The search starts by itself.
2. The logic keeps sleep_global low for 120 cycles (600 ns) so that VGND can recover through the domain's return path.
3. Four trials follow, most significant bit first. Each trial sets its bit while asleep, raises sleep_global for 16 cycles, and samples phase3 on the fifth edge after the rise (25 ns). A flag that is still low is late, and the bit is kept. Each trial is followed by 120 cycles asleep.
4. After about 3.3 us trim_done goes high and the code is held. From then on sleep_global follows wake_request one clock later.
5. A high trim_start on a clock edge starts a new search, with its 120-cycle wait, and clears trim_done.

The search ends late by at most one code step, so the trimmed flag lies between 25 ns less the edge-to-pin delay and 25 ns plus one step. On the extracted core the largest step that a search reaches is 2.95 ns, at ff_n40C_1v98 between codes 2 and 3 (`make review-crossing-trim CORE=extracted`, 2026-12-24), and with mismatch the end code spans 1 to 15 over the corners (`make mismatch CORE=extracted`).

## Main curves

![Trimmed wake-up at tt](wake_tt.png)

![Search at tt](search_tt.png)

Both plots were made by tools/plot_wake.py from the waveforms of the trim bench at
tt in the signoff run named in the results table, on the extracted core. The
layout picture was made by layout/plot.py (make layout-png) from the same layout.

## Results

The figures come from `signoff run` of signoff/censlew.toml and signoff/modulator.toml on 2026-12-24, made by .ci/run in a fresh clone, with the modulator core simulated from its extracted layout (capacitance only) and the switch array and kit cells from their schematics. The trim bench took 958 to 973 s per corner in that run. The drawn core passes DRC and LVS, with 655 fF of extracted wiring on 9,673 um2.

| row | limit | tt | ss_n40C_1v62 | ff_85C_1v98 | status |
|---|---|---|---|---|---|
| function (search, wake-up, adder sum, sleep) | 1 | 1 | 1 | 1 | met |
| wake-up time | 40 ns or less | 29.7 ns | 32.3 ns | 29.6 ns | met |
| wake-up time, stretch | 33 ns or less | 29.7 ns | 32.3 ns | 29.6 ns | met |
| ground bounce, trimmed wake-up | 25 mV or less | 10.0 mV | 13.5 mV | 9.0 mV | met |
| phase-3 flag after trim | 21.25 to 28.75 ns | 25.7 ns | 25.4 ns | 26.5 ns | met |
| trimmed code | | 5 | 11 | 3 | |
| flag spread before trim, 10 mismatch samples | reported | sigma 2.02 ns | | | reported |
| energy per cycle | 3 pJ or less | 2.95 pJ | | | met |
| standby current | 200 nA or less | | | 2.7 nA | met |
| pull-up and discharge overlap | 50 uA or less | 4.4 uA | 3.5 uA | 6.6 uA | met |
| overlap of the core alone (core_cycle) | 50 uA or less | 3.7 to 5.4 uA over the three corners | | | met |
| unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| worst ground bounce over the four trials | reported | 12.3 mV | 14.1 mV | 13.3 mV | reported |
| model agreement on wake-up time | 10% or less | | | | pending, no model yet |
| logic bench around the model, flow slack and violations | | | | | pending, not built yet |

The mismatch target (`make mismatch CORE=extracted`, 2026-12-24, 10 fixed-seed samples per corner on the extracted core) puts the flag spread before trim at sigma 2.02 ns at tt, 2.48 ns at ss_n40C_1v62 and 1.67 ns at ff_85C_1v98, and the overlap at 3.3 to 7.2 uA in every sample. Its tables are in Corners, crossings and mismatch, under Mismatch, extracted core.

## Limits of use

A wake-up may be aborted at any time by lowering sleep_global. The strong discharge
takes over only below the switch threshold, so an abort anywhere in the first 32 ns
put at most 15.5 mV on the always-on ground on the extracted core at the three
corners (`make review-abort CORE=extracted`, 2026-12-24, reset code).
A sleep shorter than the 120-cycle wait of the trim logic leaves VGND below VDD at
the next wake-up, because the domain returns to VDD only through its own path. Such
a wake-up moves less charge, so its flag is expected earlier than at trim. That case
was not simulated in this revision, and a search must start from a full sleep,
which the logic enforces.
