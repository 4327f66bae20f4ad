dasizer::sizes unknown_type {
    wn 0.55
    wp 0.84
}
