dasizer::sizes finger_beside {
    wn 0.55
    wp 0.84
}
