dasizer::sizes twice {
    wn 0.55
    wp 0.84
}
