# Bench run times

The CI run of revision cd4c994 took 2694 s of wall time on eight cores, as its log prints. The
three configurations run side by side, and so do the benches inside each. Each bench took this long
at each corner, from its run folder's command file to its last printed line:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| model | 764 s | | |
| cal | 902 s | | |
| typical | 901 s | | |
| wake | 733 s | 674 s | 731 s |
| tuning | 860 s | 862 s | 908 s |
| phase_noise | 700 s | 523 s | 546 s |
| powerdown | | | 8 s |
| buffer | 14 s, 12 to 18 s a mismatch sample | 12 s | 15 s |
| buffer_loop | 1 s or less | 1 s or less | 1 s or less |
| reset | 1 s or less | | |
| flow | 166 s | | |
| core_oscillation (kaglo_core) | 261 s | 250 s | 264 s |
| tank_resonance (kaglo_tank) | 20 s | 21 s | 20 s |
| rail (kaglo_tank) | 18 s | 15 s | 18 s |

The spec check of signoff/kaglo.toml took 1814 s and its faults 859 s; those of kaglo_core took
265 s and 4 s, and those of kaglo_tank 22 s and 4 s.

That run was over the 30-minute budget. Sign-off started model and cal only when the first eight
benches had finished (the run folders' times show it, whatever order signoff/kaglo.toml lists them
in), and it reruns cal for the band-select fault after every other bench. The model's tables now run as four transients
side by side. The CI run of revision 1176fb2, which differs from cd4c994 only in that and in running
the four search decks at once, took 1883 s (31.4 minutes), still 83 s over the budget, with one
simulation of another worker running beside it part of the time. In it the spec check took 1390 s
and the faults 469 s; model took 564 s, cal 635 s, typical 751 s, and tuning 692 to 732 s. Every
figure was the same as in the run of cd4c994 except model_frequency, 0.0061% against 0.0326%,
because the tables' codes now start from their own release. The CI run of revision def2942, whose changes since
1176fb2 are documents, comments, the plot script and its tests, took 1635 s, inside the budget.
