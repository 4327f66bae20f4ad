dasizer::sizes inset_odd {
    wn 0.55
    wp 0.84
    nf 1
}
