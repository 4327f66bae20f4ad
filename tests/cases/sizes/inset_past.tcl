dasizer::sizes inset_past {
    wn 0.55
    wp 0.84
    nf 1
}
