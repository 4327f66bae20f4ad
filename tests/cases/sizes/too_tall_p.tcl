dasizer::sizes inverter {
    wn 0.55
    wp 1.25
    nf 1
}
