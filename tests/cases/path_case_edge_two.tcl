set path {
    design tests/cases/counter.v
    top counter
    sdc tests/cases/counter.sdc
    clock clk
    launch {net count[0] sense rise}
    capture {net count[3] sense rise}
    edge 2
    inputs {rst {1 1 0} en {1} din {0}}
}
