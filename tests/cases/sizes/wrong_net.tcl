dasizer::sizes wrong_net {
    wn 0.55
    wp 0.84
}
