# Bench run times

The CI run of revision 65d0499 (`CI=true bash .ci/run` in a fresh clone with an empty HOME, under
`/usr/bin/time -v`) took 1770 s of wall time on eight cores, as its log prints, and 10,491 CPU-seconds
(10,199 s user and 292 s system), 2.91 CPU-hours. The wall time is inside the 30-minute budget, just;
the CPU time is over the 2.5 CPU-hour budget, and signoff/pending lists it as ci-cpu-time. On a machine
with two cores that CPU time alone would take about 88 minutes of the 120 that one run may have.

The CI run of revision bc64d8b, whose changes since 65d0499 are documents, plots, the model cards and
the trim codes, gave every figure the same in 1676 s of wall time and 9,679 CPU-seconds (9,393 s user
and 286 s system), 2.69 CPU-hours, also over the budget; the CPU time moves with what else runs on the
machine, because the cores are shared.

The three configurations run side by side, and so do the benches inside each. Each bench took this long
at each corner, from its run folder's command file to its last printed line (wall time, with the other
benches running beside it):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| model | 431 s | | |
| cal | 501 s | | |
| typical | 709 s | | |
| wake | 617 s | 582 s | 625 s |
| tuning | 723 s | 701 s | 733 s |
| phase_noise | 728 s | 401 s | 424 s |
| powerdown | | | 7 s |
| buffer | 8 s, 8 to 10 s a mismatch sample | 8 s | 9 s |
| buffer_loop | 1 s or less | 1 s or less | 1 s or less |
| reset | 1 s or less | | |
| flow | 156 s | | |
| core_oscillation (kaglo_core) | 190 s | 180 s | 187 s |
| tank_resonance (kaglo_tank) | 12 s | 13 s | 12 s |
| rail (kaglo_tank) | 5 s | 5 s | 6 s |

The spec check of signoff/kaglo.toml took 1250 s and its faults 484 s; those of kaglo_core took
190 s and 5 s, and those of kaglo_tank 14 s and 4 s.

## Where the CPU time goes

Single runs of one bench at one corner with `signoff sim` (revisions between the second cut and
65d0499, other work running beside them) took these CPU times:

| bench | CPU time |
|---|---|
| cal, tt | 1215 s (the trim, four table transients side by side, four search decks) |
| model, tt | 986 s |
| typical, tt | 682 s, with the grounded-source comparison that now runs in `make typical` only |
| phase_noise | 354 to 391 s a corner |
| buffer, tt with 30 mismatch samples | 311 s at 2 ps steps, 136 s at 5 ps |
| core_oscillation, ss_cold, 250 ns | 114 s |

Every whole-macro bench starts with its own production trim, a 507 ns transient of about 200 s, so the
thirteen trims of a CI run take about a quarter of its CPU time, and the band-select bench with its
planted fault, which runs the whole bench again, another quarter. The CPU time rose from 9083 s in the
CI run of revision def2942 with the budget's new steps (the in-band code and its neighbours, VDD
pushing), the computed resistances, OUT's start-up hold and the longer wake run, less the buffer
bench's longer steps, the grounded-source comparison taken out of CI and the shorter core start-up
run. Sharing the trim between benches, or running the band-select fault on a shorter table, would
bring it back under the budget; neither is built.
