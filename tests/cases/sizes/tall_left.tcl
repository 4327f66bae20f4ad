dasizer::sizes tall_left {
    wn_left 0.42
    wn_right 0.84
    wp 0.84
}
