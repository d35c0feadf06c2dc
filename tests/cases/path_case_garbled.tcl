set path {
    design tests/cases/counter.v
    top counter
    launch {net count[0] sense rise
}
