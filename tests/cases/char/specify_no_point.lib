/* tables for the Verilog writer's test: the slew index lacks the specify point of 0.0966 ns, so the writer must fail */
library (tc_specify) {
  cell (tc_and2) {
    pin (Y) {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (T) {
          index_1 ("0.0186, 0.05, 0.0967");
          index_2 ("0.001, 0.01, 0.0234");
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
        }
        cell_fall (T) {
          index_1 ("0.0186, 0.05, 0.0967");
          index_2 ("0.001, 0.01, 0.0234");
          values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (T) {
          index_1 ("0.0186, 0.05, 0.0967");
          index_2 ("0.001, 0.01, 0.0234");
          values ("1.11, 1.12, 1.13", "1.21, 1.22, 1.23", "1.31, 1.32, 1.33");
        }
        cell_fall (T) {
          index_1 ("0.0186, 0.05, 0.0967");
          index_2 ("0.001, 0.01, 0.0234");
          values ("1.41, 1.42, 1.43", "1.51, 1.52, 1.53", "1.61, 1.62, 1.63");
        }
      }
    }
  }
}
