.. ===========================================================================
.. startup_target.rst  Start-up target from an operating point
.. ===========================================================================

Start-up target
===============

With the start-up disabled, the operating point that gives the target
current landed in the zero-current state at ss_cold, and the bench failed
with no figure instead of printing the run length. The target operating
point now starts from the reference's on state (a nodeset on ngate and
pgate), which is a solution of the circuit whether or not the start-up
works. The check that the target run is on had a 1 uA floor, above the
0.78 uA that the reference resistor carries at ss_cold (run s1-ci), so the
floor is 0.1 uA.
