dasizer::sizes inverter {
    wn 0.28
    wp 0.30
    nf 1
}
