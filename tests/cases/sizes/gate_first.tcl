dasizer::sizes gate_first {
    wn 0.55
    wp 0.84
}
