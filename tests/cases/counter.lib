library (cases) {
  cell (counter_cell) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (table_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.02, 1.0");
          values ( \
            "-0.02, 0.05", \
            "-0.10, 0.01" \
          );
        }
        fall_constraint (table_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.02, 1.0");
          values ( \
            "0.03, 0.09", \
            "-0.08, 0.02" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (table_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.02, 1.0");
          values ( \
            "0.12, 0.04", \
            "0.30, 0.20" \
          );
        }
        fall_constraint (table_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.02, 1.0");
          values ( \
            "0.10, 0.01", \
            "0.29, 0.17" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
    }
  }
  cell (other) {
  }
}
