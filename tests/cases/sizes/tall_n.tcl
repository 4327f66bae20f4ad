dasizer::sizes tall_n {
    wn 0.96
    wp 0.84
}
