dasizer::sizes unplaced {
    wn 0.55
    wp 0.84
}
