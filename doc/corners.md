# Corners, crossings and mismatch

The specification's corners are tt (1.8 V, 27 C), ss_n40C_1v62 and ff_85C_1v98.
The crossings below combine the ends of its ranges: ss at 85 C and 1.62 V, ss with
the resistors and capacitors low, ff at 85 C and 1.62 V, ff at -40 C and 1.98 V, ff
with the resistors and capacitors high, and ff with only the domain capacitor high.
They are run outside CI by the review targets (tools/run_review.py, which writes
build/review/CORE/DECK.csv), with CORE=schematic or CORE=extracted. Every run named
here was made on 2026-12-24.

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

The signoff run of .ci/run in a fresh clone, with the modulator simulated from its
extracted layout. Results per row are in the datasheet. The search ends at code 6
at tt, 15 at ss_n40C_1v62 (the top of the range) and 4 at ff_85C_1v98. The flag
bench's ten mismatch samples at tt give a flag spread of 1.08 ns (sigma) at the
reset code, and P1 turns off 3.7 to 3.9 ns after sleep_global with Sleep_Local at
717 to 730 mV (switch threshold 554 mV), with 7 to 10 mV of overshoot.

## Not run

The trim bench at the crossings on the schematic and the mismatch
target (`make mismatch`: the trim bench with 10 samples at tt and 5 at each other
corner, the cycle and flag benches with 10 samples at each corner) were not run on
the final design, on either view. The extracted-core runs that were made follow.

## Aborted wake-up, extracted core

`make review-abort CORE=extracted`, the same sweep on the final drawn core. Worst
ground bounce: 13.6 mV at tt (abort at 18 ns), 11.4 mV at ss_n40C_1v62 (24 ns) and
14.5 mV at ff_85C_1v98 (12 ns), against 25 mV.

## Cycle bench at the crossings, extracted core

`make review-crossings CORE=extracted` (benches/cycle.sp). The energy limit applies
at tt alone and is missed there (see the pending list). The overlap target of the
design review is 25 uA, and the limit 50 uA.

| corner | energy | switch gate energy (excluded) | overlap |
|---|---|---|---|
| tt | 4.52 pJ | 1.05 pJ | 8.1 uA |
| ss_n40C_1v62 | 3.56 pJ | 0.81 pJ | 7.9 uA |
| ff_85C_1v98 | 6.14 pJ | 1.32 pJ | 8.8 uA |
| ss_85C_1v62 | 3.76 pJ | 0.82 pJ | 6.9 uA |
| ss_n40C_1v62_rclow | 3.59 pJ | 0.81 pJ | 7.8 uA |
| ff_85C_1v62 | 3.88 pJ | 0.85 pJ | 7.2 uA |
| ff_n40C_1v98 | 5.44 pJ | 1.31 pJ | 15.7 uA |
| ff_85C_1v98_rchigh | 6.21 pJ | 1.31 pJ | 8.8 uA |
| ff_85C_1v98_caphigh | 6.20 pJ | 1.32 pJ | 9.8 uA |

## Standby at the crossings, extracted core

`make review-crossings CORE=extracted` (benches/standby.sp), current of the analog
blocks in sleep against 200 nA at ff_85C_1v98. The highest is 2.77 nA, at
ff_85C_1v98 and its two passive crossings. The other corners and crossings give
0.15 to 1.84 nA.

## Trim bench at the crossings, extracted core

benches/trim.py with CENSLEW_CORE=extracted at each crossing, the recipe of
`make review-crossing-trim CORE=extracted` run with six at once. Every crossing
passes the function check, and every figure is inside its limit. The slow and hot
crossing ends at code 15, at the top of the range, like ss_n40C_1v62.

| crossing | code | trimmed flag | wake-up | bounce | worst over the trials | run time |
|---|---|---|---|---|---|---|
| ss_85C_1v62 | 15 | 26.00 ns | 33.19 ns | 13.1 mV | 12.9 mV | 759 s |
| ss_n40C_1v62_rclow | 9 | 25.15 ns | 32.83 ns | 11.0 mV | 12.6 mV | 765 s |
| ff_85C_1v62 | 7 | 24.96 ns | 30.15 ns | 8.0 mV | 8.4 mV | 766 s |
| ff_n40C_1v98 | 2 | 24.99 ns | 28.39 ns | 9.5 mV | 13.7 mV | 772 s |
| ff_85C_1v98_rchigh | 8 | 25.86 ns | 29.44 ns | 11.5 mV | 13.7 mV | 755 s |
| ff_85C_1v98_caphigh | 4 | 25.59 ns | 29.18 ns | 11.4 mV | 14.3 mV | 764 s |
