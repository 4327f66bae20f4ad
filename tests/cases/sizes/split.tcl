dasizer::sizes split {
    wn 0.55
    wp 0.84
}
