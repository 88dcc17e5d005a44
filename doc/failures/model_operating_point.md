# The model's phase node had no operating point

The model integrates phase on an internal node through ddt, so at DC its equation holds only the
frequency term and has no solution for the node.

## What was seen

The first version gave the node a resistor under `analysis("static")` and the ddt term otherwise.
OpenVAF compiled it, but ngspice reported a singular matrix at the phase node, gmin and source
stepping failed, and the operating point fell back to a transient one. That run started the phase
at 24,400 cycles, where the transient then reset it to zero.

## Cause

The OSDI build on these machines does not honour `analysis()` in the operating point, so the DC
solve saw the transient branch.

## Fix

The branch is chosen by `$abstime > 0`. At time zero (every operating point and every `.dc` sweep)
the node is held at zero through 1 S, and from the first time step on the ddt term alone acts. The
pytest cases run a `.dc` sweep of the tuning curve and transients from that operating point.
