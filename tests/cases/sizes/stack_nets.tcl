dasizer::sizes stack_nets {
    wn 0.55
    wp 0.84
}
