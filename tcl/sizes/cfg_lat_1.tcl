dasizer::sizes cfg_lat_1 {
    wn_clock 0.42
    wp_clock 0.64
    wn_input 0.42
    wp_input 0.64
    wn_pass 0.42
    wp_pass 0.42
    wn_loop 0.42
    wp_loop 0.64
    wn_keep 0.30
    wp_keep 0.30
    wn_out 0.72
    wp_out 1.00
}
