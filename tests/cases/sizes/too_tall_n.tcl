dasizer::sizes too_tall_n {
    wn 0.97
    wp 0.84
}
