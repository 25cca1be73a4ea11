# Corners, crossings and mismatch

The specification's corners are tt (1.8 V, 27 C), ss_n40C_1v62 and ff_85C_1v98.
The crossings below combine the ends of its ranges: ss at 85 C and 1.62 V, ss with
the resistors and capacitors low, ff at 85 C and 1.62 V, ff at -40 C and 1.98 V, ff
with the resistors and capacitors high, and ff with only the domain capacitor high.
They are run outside CI by the review targets (tools/run_review.py, which writes
build/review/CORE/DECK.csv), with CORE=schematic or CORE=extracted. Every run named
here was made on 2026-12-24. The schematic tables were made before the phase-2
bias, the sensor, the low detector and the nonoverlap gates were cut for the energy
row, and before the base leg went from six units to five. The extracted-core
tables are of the final design.

## Phase-1 stop, schematic

`make review-phase1-stop` on the schematic after the driver and sensor change
(before the wider B2_N and G1_PB of the drawn core). The stop is Sleep_Local when
P1 turns off. The switch threshold is the gate voltage at 100 nA times W/L of one
unit. The target of 50 mV below the threshold is missed everywhere.

| corner | sleep_global to P1 off | stop | switch threshold | stop minus threshold | overshoot |
|---|---|---|---|---|---|
| tt | 2.43 ns | 656 mV | 554 mV | +102 mV | 0 |
| ss_n40C_1v62 | 3.88 ns | 751 mV | 655 mV | +96 mV | 0 |
| ff_85C_1v98 | 1.62 ns | 553 mV | 459 mV | +93 mV | 0 |
| ss_85C_1v62 | 3.55 ns | 676 mV | 553 mV | +124 mV | 0 |
| ss_n40C_1v62_rclow | 3.61 ns | 768 mV | 655 mV | +112 mV | 0 |
| ff_85C_1v62 | 2.18 ns | 545 mV | 469 mV | +76 mV | 0 |
| ff_n40C_1v98 | 1.67 ns | 625 mV | 569 mV | +56 mV | 0 |
| ff_85C_1v98_rchigh | 1.82 ns | 527 mV | 459 mV | +68 mV | 0.8 mV |
| ff_85C_1v98_caphigh | 1.64 ns | 555 mV | 459 mV | +96 mV | 0 |

## Where the search ends, schematic

`make review-code-sweep` over all 16 codes with a replica of ten units, read by the
logic's rule (a bit is kept while the flag is late, decision near 24.5 to 25 ns).
The bounce column is the largest over all 16 codes.

| corner | end code | flag at the end code | step to the next code | worst bounce over the codes |
|---|---|---|---|---|
| tt | 6 | 25.68 ns | 1.30 ns | 16.1 mV |
| ss_n40C_1v62 | 10 or 11 | 25.87 or 24.90 ns | 0.97 or 0.77 ns | 14.7 mV |
| ff_85C_1v98 | 5 | 25.22 ns | 1.51 ns | 16.2 mV |
| ss_85C_1v62 | 11 or 12 | 25.91 or 24.92 ns | 0.99 or 0.66 ns | 13.9 mV |
| ss_n40C_1v62_rclow | 4 or 5 | 26.27 or 24.83 ns | 1.44 or 1.24 ns | 15.4 mV |
| ff_85C_1v62 | 7 | 25.33 ns | 1.01 ns | 12.2 mV |
| ff_n40C_1v98 | 3 or 4 | 26.91 or 24.89 ns | 2.02 or 1.80 ns | 18.6 mV |
| ff_85C_1v98_rchigh | 11 | 25.01 ns | 1.22 ns | 19.6 mV |
| ff_85C_1v98_caphigh | 5 or 6 | 26.38 or 24.74 ns | 1.64 or 1.33 ns | 20.0 mV |

## Aborted wake-up, schematic

`make review-abort` at the reset code, with sleep_global lowered every 0.5 ns through
the first 8 ns and every 2 ns up to 32 ns. Worst ground bounce: 14.1 mV at tt,
10.6 mV at ss_n40C_1v62 and 16.0 mV at ff_85C_1v98.

## Corners, extracted core

The trim bench at the three corners on the final drawn core, from the nominal runs
of the mismatch target (`make mismatch CORE=extracted`). The search ends at code 5
at tt, 11 at ss_n40C_1v62 and 3 at ff_85C_1v98.

| corner | code | trimmed flag | wake-up | bounce | worst over the trials |
|---|---|---|---|---|---|
| tt | 5 | 25.68 ns | 29.65 ns | 10.0 mV | 12.3 mV |
| ss_n40C_1v62 | 11 | 25.37 ns | 32.26 ns | 13.5 mV | 14.1 mV |
| ff_85C_1v98 | 3 | 26.51 ns | 29.59 ns | 9.0 mV | 13.3 mV |

## Trim bench at the crossings, extracted core

benches/trim.py with CENSLEW_CORE=extracted at each crossing, the recipe of
`make review-crossing-trim CORE=extracted`, run two at a time beside other jobs (so
the run times are not quoted). Every crossing passes the function check, every
figure is inside its limit, and every search ends between codes 2 and 11. The one
miss of the design review's trim targets is the step at ff_n40C_1v98: its search
tries codes 2 and 3, whose flags are 26.06 and 23.11 ns apart by 2.95 ns, against
2.5 ns.

| crossing | code | trimmed flag | wake-up | bounce | worst over the trials |
|---|---|---|---|---|---|
| ss_85C_1v62 | 11 | 25.45 ns | 31.83 ns | 12.5 mV | 13.0 mV |
| ss_n40C_1v62_rclow | 6 | 25.22 ns | 32.14 ns | 10.1 mV | 11.5 mV |
| ff_85C_1v62 | 6 | 24.85 ns | 29.23 ns | 8.0 mV | 9.3 mV |
| ff_n40C_1v98 | 2 | 26.08 ns | 28.96 ns | 10.9 mV | 15.9 mV |
| ff_85C_1v98_rchigh | 8 | 24.60 ns | 27.71 ns | 12.2 mV | 15.4 mV |
| ff_85C_1v98_caphigh | 4 | 25.84 ns | 28.91 ns | 11.4 mV | 14.7 mV |

## Search restarted while awake, extracted core

The trim bench with restart=1 starts like the plain one, and 150 ns into the
first requested wake-up, with the domain fully awake, it holds trim_start high
over one clock edge through 1 kohm. The logic puts the domain to sleep on that
edge, waits 120 cycles and runs a second search of four trials. A request after
trim_done wakes the domain once more with the other adder pattern, and the domain
then sleeps. restart_ok is 1 only when the wait lasted 120 cycles, the second
search had four trials and ended at the first search's code with trim_done high,
both adder sums read back right, no latch was set early and the domain ended
asleep.

The figures come from `make restart-run`, which runs `signoff sim
signoff/censlew.toml trim --corner C --at restart=1 --samples 0 --out
build/restart/C` at each corner on the final drawn core (extracted, capacitance
only), on 2026-12-24. The three corners ran at once and took about 10 minutes
each. signoff sim exits 1 here because a restart run does not print the trim
rows' figures, so the target judges the restart figures instead.

Every corner passes. The second search ends at the first search's code, and
the wake-up after it stays within 0.1 ns and 0.1 mV of the plain trim bench
(table "Corners, extracted core"). The forced sleep itself moves the ground by
2.6 mV at tt, 1.8 mV at ss_n40C_1v62 and 4.0 mV at ff_85C_1v98, so the worst
bounce comes from the trials.

| corner | first code | second code | wait | trials | wake-up before trim_start | flag after the restart | wake-up after the restart | bounce | worst over the forced sleep and the trials | sums | restart_ok |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 5 | 120.0 cycles | 4 | 29.65 ns | 25.62 ns | 29.60 ns | 9.9 mV | 12.4 mV | 256, 255 | 1 |
| ss_n40C_1v62 | 11 | 11 | 120.0 cycles | 4 | 32.26 ns | 25.37 ns | 32.26 ns | 13.5 mV | 14.1 mV | 256, 255 | 1 |
| ff_85C_1v98 | 3 | 3 | 120.0 cycles | 4 | 29.56 ns | 26.51 ns | 29.56 ns | 9.0 mV | 13.6 mV | 256, 255 | 1 |

## Aborted wake-up, extracted core

`make review-abort CORE=extracted` on the final drawn core, at the reset code, with
sleep_global lowered every 0.5 ns through the first 8 ns and every 2 ns up to 32 ns.
Worst ground bounce: 13.6 mV at tt (abort at 14 ns), 12.4 mV at ss_n40C_1v62
(22 ns) and 15.5 mV at ff_85C_1v98 (10 ns), against 25 mV. Sleep_Local ends below
0.1 mV in all 84 runs.

## Cycle bench at the crossings, extracted core

`make review-crossings CORE=extracted` (benches/cycle.sp) on the final drawn core.
The energy limit applies at tt alone, where it is met. The overlap target of the
design review is 25 uA, and the limit 50 uA.

| corner | energy | switch gate energy (excluded) | overlap |
|---|---|---|---|
| tt | 2.95 pJ | 1.05 pJ | 4.6 uA |
| ss_n40C_1v62 | 2.28 pJ | 0.81 pJ | 3.8 uA |
| ff_85C_1v98 | 3.99 pJ | 1.32 pJ | 7.3 uA |
| ss_85C_1v62 | 2.40 pJ | 0.82 pJ | 2.5 uA |
| ss_n40C_1v62_rclow | 2.29 pJ | 0.81 pJ | 3.2 uA |
| ff_85C_1v62 | 2.49 pJ | 0.86 pJ | 5.0 uA |
| ff_n40C_1v98 | 3.56 pJ | 1.31 pJ | 10.7 uA |
| ff_85C_1v98_rchigh | 4.07 pJ | 1.31 pJ | 6.1 uA |
| ff_85C_1v98_caphigh | 4.05 pJ | 1.32 pJ | 6.6 uA |

## Standby at the crossings, extracted core

`make review-crossings CORE=extracted` (benches/standby.sp), current of the analog
blocks in sleep against 200 nA at ff_85C_1v98. The highest is 2.69 nA, at
ff_85C_1v98 and its two passive crossings. The other corners and crossings give
0.15 to 1.76 nA.

## Mismatch, extracted core

`make mismatch CORE=extracted`: the trim bench with fixed-seed samples (signoff's
own seed), 10 at tt and 5 at each other corner. Every sample passes the function
check and every figure is inside its limit. The end code spreads from 2 to 10 at
tt, 6 to 15 at ss_n40C_1v62 and 1 to 6 at ff_85C_1v98, so mismatch alone reaches
both ends of the range at the slow and fast corners.

| corner | sample | code | trimmed flag | wake-up | bounce |
|---|---|---|---|---|---|
| tt | sample1 | 5 | 25.64 ns | 29.66 ns | 10.4 mV |
| tt | sample2 | 4 | 25.79 ns | 29.88 ns | 9.8 mV |
| tt | sample3 | 6 | 25.03 ns | 28.96 ns | 10.2 mV |
| tt | sample4 | 8 | 25.35 ns | 29.50 ns | 9.9 mV |
| tt | sample5 | 2 | 25.09 ns | 29.01 ns | 10.8 mV |
| tt | sample6 | 4 | 26.11 ns | 30.26 ns | 9.9 mV |
| tt | sample7 | 6 | 26.18 ns | 30.24 ns | 10.1 mV |
| tt | sample8 | 8 | 24.82 ns | 28.80 ns | 10.2 mV |
| tt | sample9 | 4 | 25.68 ns | 29.86 ns | 10.1 mV |
| tt | sample10 | 10 | 25.95 ns | 29.82 ns | 10.0 mV |
| ss_n40C_1v62 | sample1 | 12 | 24.93 ns | 31.92 ns | 14.5 mV |
| ss_n40C_1v62 | sample2 | 10 | 25.08 ns | 32.01 ns | 13.7 mV |
| ss_n40C_1v62 | sample3 | 12 | 25.20 ns | 32.03 ns | 13.5 mV |
| ss_n40C_1v62 | sample4 | 15 | 26.28 ns | 33.57 ns | 12.2 mV |
| ss_n40C_1v62 | sample5 | 6 | 25.11 ns | 31.86 ns | 14.4 mV |
| ff_85C_1v98 | sample1 | 3 | 26.36 ns | 29.42 ns | 9.3 mV |
| ff_85C_1v98 | sample2 | 3 | 25.19 ns | 28.30 ns | 9.4 mV |
| ff_85C_1v98 | sample3 | 4 | 24.87 ns | 27.90 ns | 9.5 mV |
| ff_85C_1v98 | sample4 | 6 | 26.59 ns | 29.78 ns | 9.3 mV |
| ff_85C_1v98 | sample5 | 1 | 25.48 ns | 28.54 ns | 9.5 mV |

The cycle bench (overlap) and the flag bench (untrimmed flag and phase-1 stop) ran
with 10 samples at each corner on 2026-12-24 (`make mismatch CORE=extracted` with
MISMATCH_RUNS set to the cycle and flag parts, 31 minutes on 6 cores). Every
sample ran. The overlap stays between 3.27 and 7.17 uA, far inside 50 uA and the
review's 25 uA. The energy row holds at tt in every sample (2.87 to 2.99 pJ).
signoff sim also printed the energy at the other two corners, where the row does
not apply, and exited 1 because ff_85C_1v98 reads 3.86 to 4.10 pJ. Mismatch moves
the phase-1 stop by less than 10 mV, so P1 still turns off 162 to 183 mV above the
switch threshold in every sample, as on the nominal core. The untrimmed flag sigma
is 2.02 ns at tt, 2.48 ns at ss_n40C_1v62 and 1.67 ns at ff_85C_1v98.

| corner | sample | energy | overlap |
|---|---|---|---|
| tt | sample1 | 2.92 pJ | 5.26 uA |
| tt | sample2 | 2.87 pJ | 5.53 uA |
| tt | sample3 | 2.91 pJ | 4.90 uA |
| tt | sample4 | 2.99 pJ | 5.00 uA |
| tt | sample5 | 2.96 pJ | 4.25 uA |
| tt | sample6 | 2.91 pJ | 4.43 uA |
| tt | sample7 | 2.96 pJ | 3.82 uA |
| tt | sample8 | 2.96 pJ | 4.74 uA |
| tt | sample9 | 2.96 pJ | 4.51 uA |
| tt | sample10 | 2.94 pJ | 4.60 uA |
| ss_n40C_1v62 | sample1 | 2.26 pJ | 3.29 uA |
| ss_n40C_1v62 | sample2 | 2.26 pJ | 3.36 uA |
| ss_n40C_1v62 | sample3 | 2.26 pJ | 3.71 uA |
| ss_n40C_1v62 | sample4 | 2.31 pJ | 3.27 uA |
| ss_n40C_1v62 | sample5 | 2.29 pJ | 3.75 uA |
| ss_n40C_1v62 | sample6 | 2.26 pJ | 3.39 uA |
| ss_n40C_1v62 | sample7 | 2.30 pJ | 3.63 uA |
| ss_n40C_1v62 | sample8 | 2.29 pJ | 3.43 uA |
| ss_n40C_1v62 | sample9 | 2.28 pJ | 3.59 uA |
| ss_n40C_1v62 | sample10 | 2.27 pJ | 3.93 uA |
| ff_85C_1v98 | sample1 | 3.98 pJ | 7.04 uA |
| ff_85C_1v98 | sample2 | 3.86 pJ | 7.17 uA |
| ff_85C_1v98 | sample3 | 3.97 pJ | 6.56 uA |
| ff_85C_1v98 | sample4 | 4.08 pJ | 5.30 uA |
| ff_85C_1v98 | sample5 | 4.10 pJ | 6.86 uA |
| ff_85C_1v98 | sample6 | 4.05 pJ | 5.61 uA |
| ff_85C_1v98 | sample7 | 3.97 pJ | 6.72 uA |
| ff_85C_1v98 | sample8 | 4.05 pJ | 6.87 uA |
| ff_85C_1v98 | sample9 | 4.04 pJ | 6.52 uA |
| ff_85C_1v98 | sample10 | 4.01 pJ | 6.14 uA |

| corner | sample | untrimmed flag | Sleep_Local at P1 off | above the switch threshold |
|---|---|---|---|---|
| tt | sample1 | 20.16 ns | 731 mV | +177 mV |
| tt | sample2 | 19.51 ns | 737 mV | +183 mV |
| tt | sample3 | 24.02 ns | 730 mV | +176 mV |
| tt | sample4 | 19.57 ns | 734 mV | +180 mV |
| tt | sample5 | 20.45 ns | 733 mV | +179 mV |
| tt | sample6 | 21.45 ns | 729 mV | +175 mV |
| tt | sample7 | 22.91 ns | 736 mV | +182 mV |
| tt | sample8 | 22.16 ns | 732 mV | +178 mV |
| tt | sample9 | 21.18 ns | 732 mV | +178 mV |
| tt | sample10 | 25.71 ns | 733 mV | +179 mV |
| ss_n40C_1v62 | sample1 | 26.28 ns | 820 mV | +165 mV |
| ss_n40C_1v62 | sample2 | 25.48 ns | 823 mV | +168 mV |
| ss_n40C_1v62 | sample3 | 30.98 ns | 819 mV | +164 mV |
| ss_n40C_1v62 | sample4 | 25.51 ns | 823 mV | +168 mV |
| ss_n40C_1v62 | sample5 | 26.70 ns | 826 mV | +171 mV |
| ss_n40C_1v62 | sample6 | 27.90 ns | 818 mV | +163 mV |
| ss_n40C_1v62 | sample7 | 29.36 ns | 827 mV | +172 mV |
| ss_n40C_1v62 | sample8 | 29.13 ns | 818 mV | +163 mV |
| ss_n40C_1v62 | sample9 | 27.75 ns | 821 mV | +166 mV |
| ss_n40C_1v62 | sample10 | 33.15 ns | 824 mV | +169 mV |
| ff_85C_1v98 | sample1 | 17.17 ns | 622 mV | +163 mV |
| ff_85C_1v98 | sample2 | 16.71 ns | 628 mV | +169 mV |
| ff_85C_1v98 | sample3 | 20.31 ns | 625 mV | +166 mV |
| ff_85C_1v98 | sample4 | 16.68 ns | 625 mV | +166 mV |
| ff_85C_1v98 | sample5 | 17.39 ns | 625 mV | +166 mV |
| ff_85C_1v98 | sample6 | 18.29 ns | 624 mV | +165 mV |
| ff_85C_1v98 | sample7 | 19.41 ns | 630 mV | +171 mV |
| ff_85C_1v98 | sample8 | 18.74 ns | 621 mV | +162 mV |
| ff_85C_1v98 | sample9 | 18.17 ns | 625 mV | +166 mV |
| ff_85C_1v98 | sample10 | 21.87 ns | 624 mV | +165 mV |

## Spread of the phase-2 current

The review bench p2_current measures the spread where it is made. It runs the
modulator core with Sleep_Local held at 0.8 V by a bench source at the core's
port and VGND held at VDD, so phase 3 never starts, wakes it at code 8 and reads
the current into Sleep_Local from 20 to 24 ns, long after the legs have turned
on (about 2.1, 3.8 and 1.5 ns after sleep_global at tt, ss_n40C_1v62 and
ff_85C_1v98 on the extracted core). The row p2_current_spread of the review
configuration asks for a relative sigma of 0.07 or less over 30 fixed-seed
samples (seeds 1 to 30) at each corner. We read the 90% upper bound of the
relative sigma from the per-sample run logs with tools/censlew/spread.py, which
scales the sample value by the square root of (n - 1) over the 10% quantile of
chi-square with n - 1 degrees of freedom. With 30 samples that factor is 1.211,
so a measured 5.78% is the most that keeps the bound at 7%.

Every run below was made on 2026-12-24 with `signoff sim review/censlew.toml
p2_current --corner C --samples 30 -j 2`, on the extracted core for the present
design and with `--schematic` for the new bias.

| corner | present bias, extracted core | 90% bound | new bias, schematic | 90% bound |
|---|---|---|---|---|
| tt | 26.16% (mean 8.41 uA) | 31.68% | 3.96% (mean 7.77 uA) | 4.80% |
| ss_n40C_1v62 | 27.33% (mean 7.17 uA) | 33.11% | 3.56% (mean 10.31 uA) | 4.32% |
| ff_85C_1v98 | 25.59% (mean 10.26 uA) | 30.99% | 3.02% (mean 10.31 uA) | 3.66% |

The present bias on the schematic gives 26.56% at tt (bound 32.16%), close to
the extracted core.

### Where the spread came from

The present bias makes IA = (VDD - Vgs(NA)) / RA in an lvt diode NA and
IB = (VDD - Vsg(PB)) / RB in an hvt diode PB, and feeds the replica with IA - IB
through the mirrors NAM and PBM. We estimate each group's share from Pelgrom's
law with the kit's mismatch coefficients (5.456 mV um for nfet_01v8_lvt,
5.5 mV um for pfet_01v8_hvt, 5.856 mV um for pfet_01v8, and 2.06% um for
res_high_po), the gm/Id of each device from the operating-point bench
p2_bias_op (in its version for the present bias) at tt on the schematic, and the weight that each error carries into
the replica current. IA is 3.36 uA, IB 1.42 uA and the replica current 1.94 uA,
so the NA/NAM error counts 1.73 times and the PB/PBM error 0.73 times. The
replica (three units) and the legs at code 8 (thirteen units) are compared as
two groups of the same unit.

The paired runs confirm the estimates. Each scales the W and L of one group by
two in the schematic netlist and keeps every seed, so every sample draws the
same random numbers and the group's threshold error halves. The group's part of
each sample is then twice the difference between the two runs' relative errors.
All paired runs are 30 samples at tt on the schematic.

| group | devices | gm/Id at tt | sigma of the threshold difference | weight | estimate | paired run |
|---|---|---|---|---|---|---|
| NA/NAM mirror | lvt 1/0.5 each | 14.6 /V | 10.9 mV | 1.73 | 27.5% | 28.7% |
| replica and legs | 3 and 13 pfet units of 0.42/0.5 | 11.2 /V | 8.2 mV | 1 | 9.1% | 8.9% |
| PB/PBM mirror | hvt 0.42/1 each | 6.3 /V | 12.0 mV | 0.73 | 5.5% | 6.1% |
| RA and RB | twelve 0.35 by 29 um segments each | | 0.19% each | 1.73, 0.73 | 0.35% | not run |
| all | | | | | 29.5% | 26.6% measured |

NA/NAM alone holds about 85% of the variance. Its small lvt devices run in
moderate inversion, so their gm/Id is high, and the subtraction multiplies the
error. Larger mirrors at the same current would need about ten times the area
and would slow the bias nodes far past the 2 ns settling target.

### The new bias

The new bias takes the difference as a voltage and not as two currents. The
replica's drain dr is loaded by RA (five 29 um segments) to ground, and PBM
returns the cancelling current IB = (VDD - Vsg(PB)) / RB into the same node, so
the replica carries (Vsg(PB) - Vsg(R)) / RA less a part of VDD. A threshold
error of PB or of the replica now counts only over that difference (390 mV at
tt, 678 mV at ss_n40C_1v62 and 455 mV at ff_85C_1v98), with no mirror gain in
front of it. NA, NAM and the old supply switch are gone. The replica and every
leg unit are 0.42/1, which lowers gm/Id from 11 to 9.5 /V and doubles the area,
and the replica has six units, so its own area and gm grow together.

| group | estimate at tt |
|---|---|
| replica and legs (6 and 13 units of 0.42/1, gm/Id 9.5 /V) | 3.5% |
| PB/PBM (hvt 0.42/2, gm/Id 4.2 /V, IB 1.50 uA against 3.54 uA in the replica) | about 2.1% |
| RA and RB (five and eight segments) | 0.4% |
| all | 4.1%, against 3.96% measured |

RA has five segments and RB eight, so VDD cancels only in part. As a result the
code-8 current is as high at ss_n40C_1v62 as at ff_85C_1v98 (10.3 uA at both,
7.8 uA at tt), where the present bias gave 7.2 and 10.3 uA. The slow corner is
the one whose search needs the most current.

The bias draws less while it is on (IB twice and the replica, about 6.5 uA at
tt, against 8.1 uA), but vb carries about twice the gate area, so the energy
changes little. These runs were made on the schematic with `--schematic` on
2026-12-24, because the layout has not been redrawn for the new bias:

| figure | present bias | new bias | target |
|---|---|---|---|
| energy per cycle at tt (cycle bench) | 1.444 pJ | 1.425 pJ | no more than today |
| overlap at tt (cycle bench) | 6.82 uA | 7.04 uA | 50 uA |
| standby at ff_85C_1v98 (standby bench) | 2.36 nA | 54.3 nA | 200 nA |

The standby rises because ER is now a plain pfet_01v8, which leaks in sleep with
vb parked at ground. An hvt ER barely conducts with its source at the replica
drain (0.86 V at tt), and vb then crept up for 20 ns after the legs turned on.

The leg current after the legs turn on (benches/review/p2_step.sp, now a review
bench, `signoff sim review/censlew.toml p2_step --corner C --samples 0
--schematic`, 2026-12-24) meets the 2 ns target of R12 at every corner, but it
starts overdriven and settles slowly, because vb carries more gate area and
starts from ground:

| corner | 90% of the leg current after | within 10% after | leg current | charge beyond the settled current in 2 ns |
|---|---|---|---|---|
| tt | 0.12 ns | 13.9 ns | 7.11 uA | 27.7 fC |
| ss_n40C_1v62 | 0.23 ns | 11.8 ns | 9.30 uA | 13.0 fC |
| ff_85C_1v98 | 0.09 ns | 4.4 ns | 10.27 uA | 26.0 fC |

The present bias gave 3.04, 3.42 and 2.88 ns within 10% and 9.1, 4.6 and
13.4 fC. The charge is now above the 20 fC of R1 at tt and ff_85C_1v98.

The code sweep that sets the base leg and the unit current for the new bias
(`signoff sim review/censlew.toml code_sweep --at code=0,...,15 --schematic` at
the corners and crossings) was not run, so the range margins of R22 are still
open, and the mismatch of the new bias at the crossings was not measured.
