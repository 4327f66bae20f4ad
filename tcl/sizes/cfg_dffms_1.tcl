dasizer::sizes cfg_dffms_1 {
    wn_clock 0.42
    wp_clock 0.64
    wn_input 0.42
    wp_input 0.64
    wn_mpass 0.42
    wp_mpass 0.42
    wn_mloop 0.42
    wp_mloop 0.64
    wn_mkeep 0.30
    wp_mkeep 0.30
    wn_spass 0.42
    wp_spass 0.42
    wn_sloop 0.42
    wp_sloop 0.64
    wn_skeep 0.30
    wp_skeep 0.30
    wn_qpre 0.42
    wp_qpre 0.64
    wn_out 0.72
    wp_out 1.00
}
