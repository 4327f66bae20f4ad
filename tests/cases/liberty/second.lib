library (case) {
  time_unit : "1ns" ;
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("0.0186, 0.2") ;
    index_2 ("0.0186, 0.2") ;
  }
  cell (cfg_lat_1) {
    pin (D) {
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_2x2) {
          values ("0.9, 0.9", "0.9, 0.9") ;
        }
      }
    }
  }
  cell (cfg_dffms_1) {
    area : 43.5456 ;
    pin (D) {
      direction : input ;
      /* hold comes first here */
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.148, 0.15", \
                  "0.16, 0.17") ;
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.3") ;
          index_2 ("0.0186, 0.3") ;
          values ("0.13, 0.14", "0.15, 0.16") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.047, 0.05", "0.06, 0.07") ;
        }
        fall_constraint (constraint_2x2) {
          values ("0.041, 0.05", "0.06, 0.07") ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
    }
  }
}
