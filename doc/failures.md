# Design failures

Each entry is a failure met while building censlew, with its cause and the fix.

## Always-on ground shorted to node 0
The first wake-up benches showed no ground bounce at all. ngspice treats a node called `gnd` as node 0, also when it is a subcircuit port, so the IP's ground bypassed the 1 ohm and 0.5 nH board path. The always-on ground is now called `vss` in every cell, level and bench.

## Discharge enabled while awake
Sleep_Local sat at 0.9 V in sleep and the switch never turned off. The "any pull-up on" term of the break-before-make logic had one inversion too many, so the discharge was held off in sleep and allowed while awake. The NAND4 output now drives the discharge NOR directly.

## Parameter named ln
The first draft of the gate cells had a parameter `ln`, which ngspice parses as the natural logarithm, and every instance failed with a formula error. The length parameters got longer names before the cells were drawn.

## Phase-1 stop late by 100 mV
The p1sense ratioed inverter trips near 0.49 V in a DC sweep but near 0.63 V while Sleep_Local rises at 0.1 V/ns (one-off DC and ramp decks of p1sense alone at tt, on the schematic, not kept in the project). P1 therefore turns off above the switch threshold. The sensor node moves slowly because the load and sensor currents near the trip are only a few uA. Buffering the sensor node and widening the sensor moved the stop down by about 50 mV in those runs. The remaining lag is still open. The stop level against the switch threshold at every corner is recorded by `make review-phase1-stop` in the design review table (R5).

## Long hvt PMOS without a model at the slow corner
The first slow-corner runs stopped with a BSIM4 fatal parameter check. The kit's pfet_01v8_hvt bins at W 0.42 um with L 0.5 um or L 8 um have a negative Pclm at ss. The p1sense load is now W 0.55 um and L 8 um, and the low-threshold detector in the driver uses L 0.15 um. A scan of W 0.42 to 1 um and L 0.3 to 8 um at ss, tt and ff found no other bad bin.

## Ordinary PMOS leakage at the fast corner
An operating point of single devices at ff, 1.98 V and 85 C (a one-off deck, not kept) gave about 57 nA per um of width for the ordinary pfet_01v8, against under 0.1 nA for pfet_01v8_hvt. Every logic PMOS and every pull-up is pfet_01v8_hvt. The phase-2 units stay pfet_01v8 because their gates are parked at the supply in sleep.

## Measures that read a parameter in .control
`meas ... val={vdd/2}` inside `.control` fails, because the deck parameter is not a vector there. The decks now save v(vdd) and use `let half = 0.5 * v(vdd)[0]` with `$&half`.

## Co-simulation without its model
A d_cosim instance whose compiled model is missing only warns and leaves every output low, and ngspice exits 0. The benches and the demo treat "Unable to open" and "mismatched" lines in the log as failures.

## Trial decisions offset by the bench
The first runs of the trim bench read flags of 24.1 to 24.5 ns as late. The 100 um gate of the bench's VGND return switch hung on sleep_global and slowed its edge by several hundred ps, so the fifth clock edge came early relative to the IP's input. The return switch now has its own kit buffer.

## Bench return driver on the IP ground
An aborted wake-up at 15 ns at tt showed a 25.5 mV spike on the always-on ground at the instant sleep_global fell (`make review-abort`). It came from the return switch's gate driver, whose current ran through the IP's 0.5 nH ground path. The return stands in for leakage between wake-ups and is not on the chip, so its driver now returns to the board. The same run then gave 20.1 mV.

## Trim range at the corners
With a base leg of seven units and a 290 kohm bias resistor the search ended at code 15 at the slow corner (flag 25.1 ns at the top of the range) and at code 2 at the fast corner, which left no range for mismatch at the slow end. The code sweep (`make review-code-sweep`) set the base leg to six units and the resistor to 225 kohm. The fast corner now lands between codes 0 and 1 and the slow corner between 13 and 14.
