# Planted faults

Each fault of the plan is a patch here that signoff's faults check applies to a copy of the project, listed as a [[fault]] entry in signoff/opamp10.toml. The first lines of every patch say that it is a deliberate test bug.

The README's section "Planted faults" lists half_cc, no_outer_ring and no_pair_ring with the check that each must fail.
