dasizer::sizes seven_fields {
    wn 0.55
    wp 0.84
}
