dasizer::sizes too_tall_p {
    wn 0.55
    wp 1.25
}
