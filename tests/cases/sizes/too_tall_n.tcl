dasizer::sizes inverter {
    wn 0.97
    wp 0.84
    nf 1
}
