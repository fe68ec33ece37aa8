library (two_cells) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (demo_nand2b) {
    area : 9.0;
    pin (A_N) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!(!A_N*B)";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.10, 0.14", \
            "0.12, 0.16" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.20, 0.30", \
            "0.22, 0.32" \
          );
        }
      }
    }
  }
  cell (demo_dfrbpq) {
    area : 49.0;
    pin (D) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.25, 0.35", \
            "0.27, 0.37" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
