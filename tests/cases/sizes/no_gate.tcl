dasizer::sizes no_gate {
    wn 0.55
    wp 0.84
}
