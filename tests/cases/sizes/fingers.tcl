dasizer::sizes fingers {
    wn 0.55
    wp 0.84
    nf 2
}
