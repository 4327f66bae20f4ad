dasizer::sizes stack_width {
    wn 0.55
    wn_low 0.42
    wp 0.84
}
