dasizer::sizes long_p {
    wn 0.55
    wp 0.84
}
