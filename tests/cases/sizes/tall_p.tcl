dasizer::sizes tall_p {
    wn 0.55
    wp 1.24
}
