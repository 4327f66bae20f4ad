dasizer::sizes stack {
    wn 0.55
    wp 0.84
}
