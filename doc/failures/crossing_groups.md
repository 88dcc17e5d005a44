# Clock groups that cut the band-select crossings

The band-select logic has two clocks, the 32 MHz reference and the divided VCO output, constrained at 10 ns. The enable, the running flag and the frozen count cross between them.

## What was seen

The first SDC declared the two clocks as asynchronous groups and added a maximum delay of 10 ns on the paths between them. On the synthesised netlist, with the slow and fast Liberty loaded, `report_checks -from [get_clocks divided] -to [get_clocks reference]` and the same in the other direction found no paths.

## Cause

OpenSTA gives clock groups precedence over a maximum delay, as it does for false paths, so the groups removed the crossings from timing entirely. The count bus was then unbounded, although it is read only a few reference cycles after the running flag shows it frozen.

## Fix

The groups are gone. Each direction between the two clocks has `set_max_delay -ignore_clock_latency 10.0` and `set_false_path -hold`, and the asynchronous inputs (reset_n, start and channel) have the same bound from the ports. The same report then listed the count into `measured` and the enable into the synchroniser, with 8.7 and 8.9 ns of slack at synthesis.
