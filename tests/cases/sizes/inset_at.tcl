dasizer::sizes inset_at {
    wn 0.55
    wp 0.84
    nf 1
}
