dasizer::sizes rbuf_2 {
    wn_in 0.64
    wp_in 1.00
    wn_out 0.74
    wp_out 1.12
    nf_out 2
}
