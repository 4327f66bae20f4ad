dasizer::sizes keeper {
    wn 0.30
    wp 0.30
}
