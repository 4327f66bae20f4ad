dasizer::sizes inverter {
    wn 0.55
    wp 1.24
    nf 1
}
