# Written by hand. A wiring allowance on node 1 alone, for sizings that
# have no layout of their own.

set source {allowance {50 fF on node 1}}

set ground {
    NODE1  50e-15
    TAIL   0
    OUT    0
    INN    0
    INP    0
    IBIAS  0
    NZ     0
    MIRROR 0
}

set coupling {}
