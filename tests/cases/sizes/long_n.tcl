dasizer::sizes long_n {
    wn 0.55
    wp 0.84
}
