dasizer::sizes rmux4_1 {
    wn_first 0.64
    wp_first 0.64
    wn_second 0.64
    wp_second 0.64
    wn_select 0.64
    wp_select 0.78
    wn_restore 0.42
    wp_restore 0.64
    wn_out 0.68
    wp_out 0.96
}
