# Reset test that stopped the run instead of printing a miss

The reset test prints unknown_outputs, the number of band-select output bits that are x or z during and after reset, and its row in signoff/kaglo.toml allows none.

## What was seen

The first version ended with `$fatal` when any output was unknown, so vvp and `make reset-test` exited non-zero. With the planted fault tests/faults/error_reset.patch applied to a copy, `signoff sim signoff/kaglo.toml reset --corner tt` reported the row as not measured, because the command had exited with 2, instead of reporting a count of 1 against a limit of 0.

## Cause

A command bench that exits non-zero has failed to run, so its printed figures are not read. A planted fault must make its row miss on a figure, and a run that fails is no catch.

## Fix

The test now always finishes normally and prints the count, with a line that names the unknown bits when there are any. It still exits non-zero when the compile or the run fails. With the fault applied to a copy, the same command gave unknown_outputs = 1 and the row missed, and `signoff run signoff/kaglo.toml --only faults` reported the fault as caught by spec:reset.
