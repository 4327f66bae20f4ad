dasizer::sizes narrow {
    wn 0.14
    wp 0.84
}
