dasizer::sizes tall_right {
    wn_left 0.84
    wn_right 0.42
    wp 0.84
}
