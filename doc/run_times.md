# Bench run times

The CI run of revision 40b6d92 (`CI=true bash .ci/run` in a fresh clone under a folder named with
capitals, with an empty HOME, under `command time -v`) took 1769 s of wall time on eight cores, as its
log prints, and 10,809 CPU-seconds (10,481 s user and 328 s system), 3.00 CPU-hours. The wall time is
just inside the 30-minute budget; the CPU time is over the 2.5 CPU-hour budget, and signoff/pending
lists it as ci-cpu-time. On a machine with two cores that CPU time alone would take about 90 minutes
of the 120 that one run may have.

The CPU time moves with what else runs on the machine and with how many benches run side by side,
because the cores are shared. Revision b258667, the last before the trim read each code held alone,
took 9,679 CPU-seconds in 1676 s in its own CI run, and 11,604 CPU-seconds in 1966 s when it ran again
in a fresh clone on the machine of the 40b6d92 run. Revision 79c1612, which checked the written trim
code in a bench of its own with a fourth trim at each corner, took 12,911 CPU-seconds in 2046 s on
that machine.

The three configurations run side by side, and so do the benches inside each. Each bench took this long
at each corner in the CI run of revision 40b6d92, from its run folder's command file to its last
printed line, or for a deck from the first to the last file in its run folder (wall time, with the
other benches running beside it):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| model | 394 s | | |
| cal | 473 s | | |
| typical | 728 s | | |
| wake | 754 s | 755 s | 760 s |
| tuning | 702 s | 709 s | 739 s |
| phase_noise | 509 s | 347 s | 378 s |
| powerdown | | | 7 s |
| buffer | 8 s, 8 to 11 s a mismatch sample | 9 s | 8 s |
| buffer_loop | 1 s or less | 1 s or less | 1 s or less |
| reset | 1 s or less | | |
| flow | 215 s | | |
| core_oscillation (kaglo_core) | 214 s | 172 s | 215 s |
| tank_resonance (kaglo_tank) | 13 s | 14 s | 13 s |
| rail (kaglo_tank) | 5 s | 6 s | 6 s |

The spec check of signoff/kaglo.toml took 1265 s and its faults 462 s; those of kaglo_core took
215 s and 6 s, and those of kaglo_tank 16 s and 5 s.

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
| wake, ss_cold, revision 40b6d92 | 705 s, with the check of the written trim code |

Every whole-macro bench starts with its own production trim. The trim holds each code that it reads
alone from PD release, 250 ns at first, and at the sign-off corners it reads code 0 alone, which took
92 s of CPU for the first 140 ns and 129 s for 250 ns at ss_cold (hand runs of kaglo.bench's hold_code, four side by
side); the seeded noise, a point every 10 ps until 132 ns, makes the first part the dearest. The trim
that stepped all 16 codes in one 507 ns transient took about 200 s. The wake bench also holds the
written code and its neighbours for 300 ns each, about 150 s of CPU for each code, between the
hand runs' 129 s at 250 ns and 166 s at 350 ns. The band-select
bench with its planted fault, which runs the whole bench again, takes about a quarter of the CPU time.
Sharing the trim between benches, or running the band-select fault on a shorter table, would bring it
back under the budget; neither is built.
