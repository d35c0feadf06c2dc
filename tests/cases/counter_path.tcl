# Fixed timed path of the counter: count[0] rising at the edge where the count goes
# from 6 to 7, through the carry gates into the D pin of the count[3] flop.
set path {
    design tests/cases/counter.v
    top counter
    sdc tests/cases/counter.sdc
    clock clk
    launch {net count[0] sense rise}
    capture {net count[3] sense rise}
    edge 9
    inputs {
        rst {1 1 0}
        en {1}
        din {0 1 1 0 1}
    }
}
