dasizer::sizes dogbone {
    wn 0.28
    wp 0.30
}
