dasizer::sizes placed_twice {
    wn 0.55
    wp 0.84
}
