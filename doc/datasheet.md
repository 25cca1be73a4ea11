# censlew datasheet

Censlew wakes a power-gated domain through a footer switch in SKY130. It drives
the gate of a 200 um nfet_01v8 footer switch (Sleep_Local) so that a gated domain
of 100 pF wakes in under 40 ns while the always-on ground moves by 25 mV at most.
A 4-bit code sets the phase-2 pull-up, and a successive-approximation search in
SystemVerilog (rtl/trim_sar.sv) finds the code on the tester or at boot; a code
holds the flag within its row only at the supply and temperature of its search.
A real-number SystemVerilog model (model/censlew_model.sv) stands in for the
circuit in SoC simulation.

## Operation

When sleep_global rises, the sensors are released from their held levels and P1
pulls Sleep_Local up through a 9 kohm poly resistor, which keeps its rate nearly
the same over the corners, until the lvt ratioed inverter of p1sense trips near
the switch threshold. The phase-2 legs then take over. They are lvt 0.42/1 PMOS
units biased from a replica of twelve, and the code selects 8 + code of them. The
replica's current comes from a self-biased loop: MN1, an lvt nfet 0.42/3, holds
its own gate-source voltage across RS (ten 10.4 um segments of res_high_po), and
the follower MN2 draws that current from the replica. The current therefore
follows Vgs/R rather than the supply, and the loop starts from vb parked at
ground at every wake-up. At tt the loop draws 5.4 uA through RS and 0.42 uA in
the mirror into MN1, 0.45 uA in each unit, and MN2 keeps at least 134 mV of
drain headroom over the corners and crossings against its 88 to 124 mV of Vdsat
(review bench p2_bias_op on the schematic, `signoff sim review/censlew.toml
p2_bias_op --schematic`, 2026-12-25). The bias is on from sleep_global rising to
phase 3 and draws nothing in sleep. The
switch current follows the Miller plateau, so VGND falls at a nearly constant
slope. p3sense compares Sleep_Local with VGND, and when their difference passes
its trip the p3_det latch sets, phase3 goes high, and P3 pulls Sleep_Local to VDD
through a soft start. On sleep every pull-up gate is confirmed high before the
weak discharge stage turns on, and the strong stage takes over only once
Sleep_Local is below the switch threshold, also when a wake-up is aborted.

The modulator core (driver, p2pull, p1sense, p3sense and nonoverlap) is drawn in
Magic by layout/modulator.tcl. Every figure marked "extracted core" comes from its
extracted netlist with capacitance; the switch array and the kit cells stay
schematics, the array with estimated wire loads. The drawn core passes DRC and
LVS, with 483.4 fF of extracted wiring, 337.6 fF of it on signal nets, on
10,723 um2 (signoff run of signoff/modulator.toml, and `make wiring` on its
extraction, 2026-12-25).

![Modulator core layout, drawn by layout/modulator.tcl and pictured by layout/plot.py (make layout-png)](modulator_layout.png)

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

rtl/trim_sar.sv runs at 200 MHz on the always-on supply.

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

The stock OpenROAD flow places and routes it for sky130hd at 200 MHz with a 5%
derate: 191 cells at 35% utilisation, no routing, DRC or antenna violation, a
worst setup slack of 0.80 ns at the slow corner (ss, -40 C, 1.60 V) and a worst
hold slack of 0.22 ns at the fast corner (ff, 100 C, 1.95 V) (flow bench,
`signoff sim signoff/censlew.toml flow`, 2026-12-24, for the cell count and
utilisation; the signoff run of 2026-12-25 gave the same slacks and no
violation; `make flow` runs the same script).

## Trim procedure for the tester

1. Hold rst_n low for at least one clock cycle with the clock running, then release it. The search starts by itself.
2. The logic keeps sleep_global low for 120 cycles (600 ns) so that VGND can recover through the domain's return path. The search is valid only when that path brings VGND back to VDD within the 120 cycles before each trial, as the benches' 1 kohm against 100 pF (100 ns) does. A slower return, through the domain's own leakage for example, makes each trial flag early, and the search ends at too low a code.
3. Four trials follow, most significant bit first. Each trial sets its bit while asleep, raises sleep_global for 16 cycles, and samples phase3 on the fifth edge after the rise (25 ns). A flag that is still low is late, and the bit is kept. Each trial is followed by 120 cycles asleep.
4. After about 3.3 us trim_done goes high and the code is held. From then on sleep_global follows wake_request one clock later.
5. A high trim_start on a clock edge starts a new search, also while the domain is awake: the logic puts the domain to sleep on that edge, waits 120 cycles and runs four trials again. The domain's state is lost, so the SoC saves what it needs before it raises trim_start.

The search ends late by at most one code step, so at the supply and temperature of the search the trimmed flag lies between 25 ns less the edge-to-pin delay and 25 ns plus one step. The code holds the flag within its row only there: a code found at one end of the supply range puts the flag outside 21.25 to 28.75 ns at the other end, so a code found on the tester serves only at the tester's supply and temperature. The search is therefore run at boot, and again with trim_start after the supply or temperature has moved.

On the extracted core the two codes that bracket a 25 ns flag lie at most 2.25 ns apart at every corner and crossing, at ff_85C_1v98 between codes 3 and 4, and the steps fall monotonically with the code (`make review-code-sweep`, 2026-12-25). The signoff run's searches end at code 6 at tt, 15 at ss_n40C_1v62 and 3 at ff_85C_1v98, with the flag between 25.1 and 25.5 ns. At ss_n40C_1v62 and ss_85C_1v62 code 15 gives only 0.7% and 2.1% more current than a 25 ns flag needs, so a slow sample there ends at code 15 with its flag after 25 ns. With mismatch the end code spans 4 to 7 at tt, 12 to 15 at ss_n40C_1v62 and 2 to 4 at ff_85C_1v98, and every trimmed flag lies between 24.83 and 28.27 ns (`make mismatch`, 2026-12-25); half of the ss_n40C_1v62 samples end at code 15. A search restarted while awake was checked on the earlier core (Corners, crossings and mismatch, "Earlier cores") and was not rerun on this one.

## Main curves

![Trimmed wake-up at tt](wake_tt.png)

![Search at tt](search_tt.png)

Both plots were made by tools/plot_wake.py from the waveforms of
the trim bench at tt in the signoff run of the results table, on the extracted
core.

![Flag and bounce against code at three corners, on transistors](code_sweep.png)

The flag and bounce curves against code come from the whole circuit on
transistors, the extracted core at tt, ss_n40C_1v62 and ff_85C_1v98, one wake-up
from a full sleep per code; the dashed lines mark the 25 ns flag and the 25 mV
bounce. The plot is generated by tools/plot_code.py (`make code-plot`) from the
table of the code sweep `make review-code-sweep`, whose date it carries.

![The model's wake-up against the transistors](model_wake.png)

The real-number model's wake-up against the extracted core at the transistor
points of the model bench, with 10% either way dotted. The plot is generated by
tools/model_table.py from the model bench runs of `make model-table`, which also
write the full table of every code and eight starting levels of VGND ("Real-number
model over the trim codes and starting levels of VGND"), whose run line gives
their date.

## Results

The figures come from `signoff run` of signoff/censlew.toml and signoff/modulator.toml on 2026-12-25 (.ci/run in a fresh clone of main at 03be1ba, in a folder with capitals and with an empty HOME, gave the same figures and rc 0 in 893 s on 8 cores), with the modulator core simulated from its extracted layout (capacitance only) and the switch array and kit cells from their schematics. The model row sets the real-number model against that circuit, the logic rows come from Icarus, and the flow rows from the stock OpenROAD flow of the trim logic.

| row | limit | tt | ss_n40C_1v62 | ff_85C_1v98 | status |
|---|---|---|---|---|---|
| function (search, wake-up, adder sum, sleep) | 1 | 1 | 1 | 1 | met |
| wake-up time | 40 ns or less | 27.7 ns | 29.8 ns | 27.3 ns | met |
| wake-up time, stretch | 33 ns or less | 27.7 ns | 29.8 ns | 27.3 ns | met |
| ground bounce, trimmed wake-up | 25 mV or less | 9.8 mV | 13.2 mV | 10.5 mV | met |
| phase-3 flag after trim | 21.25 to 28.75 ns | 25.1 ns | 25.5 ns | 25.2 ns | met |
| trimmed code | | 6 | 15 | 3 | |
| flag spread before trim, 10 mismatch samples | reported | sigma 0.94 ns | | | reported |
| energy per cycle | 3 pJ or less | 2.95 pJ | | | met |
| standby current | 200 nA or less | | | 2.43 nA | met |
| pull-up and discharge overlap | 50 uA or less | 2.6 uA | 2.6 uA | 6.4 uA | met |
| start-up of the phase-2 bias | 1 | 1 | 1 | 1 | met |
| overlap of the core alone (core_cycle) | 50 uA or less | 4.4 uA | 3.4 uA | 4.7 uA | met |
| model against transistors, worst wake-up error | 10% or less | 3.78% | 3.61% | 8.39% | met |
| failures of the logic bench around the model | 0 | 0 | | | met |
| unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| flow violations (routing, DRC, antenna, slew, fanout, capacitance) | 0 | 0 | | | met |
| flow setup slack, slow corner, 5% derate | 0 ns or more | 0.80 ns | | | met |
| flow hold slack, fast corner, 5% derate | 0 ns or more | 0.22 ns | | | met |
| worst ground bounce over the four trials | reported | 11.3 mV | 13.2 mV | 15.4 mV | reported |

The energy row holds by 1.7%. The bias parks vb at ground in sleep, so that the loop starts at every wake-up, and recharges 36 unit gates to about 1 V in every cycle; with the enables in the middle of the unit array their gate nets are longer than before. The standby current is 2.43 nA at ff_85C_1v98, against 54.6 nA on the earlier core, because no branch of the bias conducts in sleep and its enables are plain pfets at L 0.35.

The mismatch target (`make mismatch`, 2026-12-25, 10 fixed-seed samples per corner on the extracted core) puts the flag spread before trim at sigma 0.94 ns at tt, 1.79 ns at ss_n40C_1v62 and 0.71 ns at ff_85C_1v98. Every trimmed sample wakes within 32.41 ns with at most 13.9 mV of bounce, and its flag lies between 24.83 and 28.27 ns, inside the flag row; five of the ten ss_n40C_1v62 samples end at code 15. The cycle energy of the ten tt samples is 2.92 to 3.01 pJ: one sample lies 0.4% above the 3 pJ of the energy row, which the specification sets at the typical corner without mismatch. Its tables are in Corners, crossings and mismatch, under "Final core".

The findings that stay open are in signoff/pending with their best figures: the spread of the current of a 25 ns flag over the corners and crossings (2.29 against 1.6), the range at the slow corners and the step of a 3 sigma fast sample (2.70 ns at ff_85C_1v98), the mismatch spread of the phase-2 current (10.4% at ss_n40C_1v62 against 7%), the wiring and energy of the drawn core (337.6 fF of signal wiring against 200 fF, 2.95 pJ against 2.5 pJ), the bounce of the trimmed wake-up at ss_n40C_1v62 (13.2 mV against 11 mV), the charge injected by the legs (31 fC at ff against 20 fC) and the turn-off of P1. None of them moves a row of the table above.

## Real-number model

model/censlew_model.sv has the IP's ports (sleep_global, code, phase3) and
integrates Sleep_Local and VGND in 5 ps steps:

- Phase 1: Sleep_Local rises at the P1 rate to the stop level.
- Phase 2: the leg current of the code, read at the Sleep_Local level, charges
  the switch gate against its gate-drain (Miller) capacitance, which the model
  reads at the present drain voltage. VGND follows the domain capacitance
  against the switch current, taken from the switch array's DC grid.
- Phase 3: once Sleep_Local minus VGND has passed the p3sense trip for the
  sensor's delay, phase3 rises and P3 pulls the gate up, first through P3A and
  then with the saturating strength of P3B.
- Asleep, the domain returns toward VDD through its return resistance.
- The ground bounce is 1 ohm times the switch current plus 0.5 nH times its
  rate of change, the board path of the benches.

After each wake-up it holds flag_ns, wake_ns and bounce_peak_mv, and the task
start(v) sets the starting level of VGND. The parameters come from short decks
that the model bench runs on the extracted core at the corner (benches/model.py);
the typical set is model/censlew_params_tt.svh, a generated file that
`make model-params` remakes. Compile with
`iverilog -g2012 -I model -DCENSLEW_PARAMS='"censlew_params_tt.svh"'`.

The model bench compares the model with the extracted core at five points: codes
0 and 15 with VGND starting at VDD and at a quarter of VDD, and code 8 near half of
VDD. The worst wake-up error is in the results table. The model's bounce lies
above the transistors' at every one of these points, furthest at code 0 (the cause
was not traced): 15.2 against 6.8 mV at tt and 22.4 against 8.5 mV at ff_85C_1v98
(code 0, VGND from VDD), and 20.0 against 15.9 mV at tt at code 15 (model bench of
the signoff run, 2026-12-25). It is a pessimistic
estimate of
the bounce, and the bounce rows are judged on the transistors alone. The table "Real-number model over the trim codes and starting levels of VGND" holds every code at eight starting
levels of VGND, at the three corners.

## Limits of use

- Supply 1.62 to 1.98 V and -40 to 85 C, the corners of the results table.
- The code may change only while sleep_global is low. The trim logic does so.
- Aborted wake-up: a wake-up may be aborted at any time by lowering sleep_global.
  The strong discharge takes over only below the switch threshold, so an abort
  anywhere in the first 32 ns put at most 23.6 mV on the always-on ground on the
  extracted core at every corner and crossing (`make review-abort`, 2026-12-25,
  twelve instants at the reset code and at each corner's search code; the worst
  at ff_n40C_1v98 with the abort 5.78 ns into the wake-up). phase3 falls with
  sleep_global.
- Short sleep: the domain returns to VDD only through its own path, about
  1 kohm against 100 pF in the benches (100 ns). A sleep shorter than a few
  hundred ns leaves VGND low at the next wake-up, which then moves less charge:
  the flag comes early and the wake-up is shorter, with less bounce.
  On the extracted core at tt (model bench of the signoff run, 2026-12-25),
  code 0 from a quarter of VDD flags at 18.60 ns and wakes at 21.18 ns, against
  37.54 and 40.12 ns from VDD, and code 15 flags at 10.69 ns and wakes at
  13.23 ns, against 17.77 and 20.31 ns, with 10.2 against 15.9 mV of bounce. The
  model's table gives the levels in between.
  The flag of such a wake-up is not the trimmed one, so each trial of a search
  must start from a full sleep. The logic's 120 cycles give one only when the
  domain's return path brings VGND back to VDD within them (step 2 of the trim
  procedure); a slower return makes the search end at too low a code.
- Restart: trim_start while awake puts the domain to sleep at once (see the trim
  procedure).
