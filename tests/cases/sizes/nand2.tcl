dasizer::sizes nand2 {
    wn 0.55
    wp 0.37
    nf_p 3
}
