dasizer::sizes inverter {
    wn 0.96
    wp 0.84
    nf 1
}
