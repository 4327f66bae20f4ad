dasizer::sizes wrong_row {
    wn 0.55
    wp 0.84
}
