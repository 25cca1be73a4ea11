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
